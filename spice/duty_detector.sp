* bastap duty detector

.subckt duty_detector DY DYB WCK DCC_UP VDD VSS

* average the replica and its complement
Xaverage DY DYB AVG AVGB VSS duty_rc

* compare on each WCK rise, up while DYB averages higher
Xcompare AVGB AVG WCK DCC_UP VDD VSS strongarm

.ends duty_detector
