* ffe_delay delay stage

.subckt ffe_delay E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VSS

* delay the stage clock
* Every latch and selector runs on CKD and CKBD, so the capture edge follows the gate delay of
* the serializer over corners while the taps keep their spacing.
XCKD CK CKB SWAP CKD CKBD SWAPB VDD VSS ck_delay

* capture E and O while CK is low
XL1E E CKBD CKD L1E L1EB VDD VSS latch_hr
XL1O O CKBD CKD L1O L1OB VDD VSS latch_hr

* delay the even stream
XL2E L1E CKD CKBD L2E L2EB VDD VSS latch_hr
XL3E L2E CKBD CKD L3E L3EB VDD VSS latch_hr

* delay the odd stream one latch further
XL2O L1O CKD CKBD L2O L2OB VDD VSS latch_hr
XL3O L2O CKBD CKD L3O L3OB VDD VSS latch_hr
XL4O L3O CKD CKBD L4O L4OB VDD VSS latch_hr

* select the taps, first input while CK is high
XPRE L1E L2O L1EB L2OB CKD CKBD PRE PREB VDD VSS sel2
XMAIN L3O L2E L3OB L2EB CKD CKBD MAIN MAINB VDD VSS sel2
XPOST L3E L4O L3EB L4OB CKD CKBD POST POSTB VDD VSS sel2

* duty replica on the same clock wire, 1 while CK is high unless SWAP is set
XDUTY SWAPB SWAP SWAP SWAPB CKD CKBD DY DYB VDD VSS sel2

* add latch output wires, about 4 um each
CL1E L1E VSS {0.8f*wscale}
CL1EB L1EB VSS {0.8f*wscale}
CL2E L2E VSS {0.8f*wscale}
CL2EB L2EB VSS {0.8f*wscale}
CL3E L3E VSS {0.8f*wscale}
CL3EB L3EB VSS {0.8f*wscale}
CL1O L1O VSS {0.8f*wscale}
CL2O L2O VSS {0.8f*wscale}
CL2OB L2OB VSS {0.8f*wscale}
CL3O L3O VSS {0.8f*wscale}
CL3OB L3OB VSS {0.8f*wscale}
CL4O L4O VSS {0.8f*wscale}
CL4OB L4OB VSS {0.8f*wscale}

* add the clock wire to eleven cells, 16 um a phase
CCKD CKD VSS {3.2f*wscale}
CCKBD CKBD VSS {3.2f*wscale}

* add the wire from the stage pins to ck_delay, about 2 um
CCK CK VSS {0.4f*wscale}
CCKB CKB VSS {0.4f*wscale}

.ends ffe_delay
