* Known pad waveforms for the driver bench's tap write lines

* Give each write its own differential waveform, chosen by SELECT
vfirst FIRST 0 pwl(FIRST_POINTS)
vsecond SECOND 0 pwl(SECOND_POINTS)
vselect SELECT 0 1
rfirst FIRST 0 1k
rsecond SECOND 0 1k
rselect SELECT 0 1k
btxp TXP 0 v = 0.5 + v(FIRST) * v(SELECT) + v(SECOND) * (1 - v(SELECT))
vtxn TXN 0 0.5

* Stand in for the driver's bias line
.subckt driver_stub
vvb vb 0 pwl(VB_POINTS)
rvb vb 0 1k
.ends
xdut driver_stub

.control
set ui = 40e-12
SETTINGS
foreach write 1 2
  if $write = 1
    alter vselect = 1
  else
    alter vselect = 0
  end
  tran 2p $stop 0 2p
MEASUREMENT
end
REPORT
.endc
.end
