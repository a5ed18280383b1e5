* Known load for the driver bench's return loss

* Load each pad side with 60 ohm to VDD and 200 fF to ground
vdd VDD 0 {vdd}
vline VLINE 0 {vdd}
rload_p TXP VDD 60
rload_n TXN VDD 60
cload_p TXP 0 200f
cload_n TXN 0 200f

* Keep the line and the probe of the driver bench
rline_p TXP VLINE 50
rline_n TXN VLINE 50
iprobe TXN TXP dc 0 ac 1

.control
ac lin 125 100meg 6.25g
MEASUREMENT
print worst
.endc
.end
