* Known pad waveforms for the driver bench's tap write lines

* Give each run of each write its own differential waveform, chosen by SELECT
* SELECT is 1 and 2 for the written and reference runs of write 1, and 3 and 4 for write 2.
vfirst FIRST 0 pwl(FIRST_POINTS)
vfirst_reference FIRST_REFERENCE 0 pwl(FIRST_REFERENCE_POINTS)
vsecond SECOND 0 pwl(SECOND_POINTS)
vsecond_reference SECOND_REFERENCE 0 pwl(SECOND_REFERENCE_POINTS)
vselect SELECT 0 1
rfirst FIRST 0 1k
rfirst_reference FIRST_REFERENCE 0 1k
rsecond SECOND 0 1k
rsecond_reference SECOND_REFERENCE 0 1k
rselect SELECT 0 1k
btxp TXP 0 v = 0.5 + (v(SELECT) < 1.5 ? v(FIRST) : 0) + (v(SELECT) > 1.5 && v(SELECT) < 2.5 ? v(FIRST_REFERENCE) : 0) + (v(SELECT) > 2.5 && v(SELECT) < 3.5 ? v(SECOND) : 0) + (v(SELECT) > 3.5 ? v(SECOND_REFERENCE) : 0)
vtxn TXN 0 0.5

* Stand in for the driver's bias line, which moves in the written runs alone
.subckt driver_stub SELECT
vvb_written VB_WRITTEN 0 pwl(VB_POINTS)
rvb_written VB_WRITTEN 0 1k
bvb vb 0 v = (v(SELECT) < 1.5 || (v(SELECT) > 2.5 && v(SELECT) < 3.5)) ? v(VB_WRITTEN) : VB_REFERENCE
rvb vb 0 1k
.ends
xdut SELECT driver_stub

.control
set ui = 40e-12
SETTINGS
foreach write 1 2
  foreach run 1 2
    let chosen = 2 * $write + $run - 2
    alter vselect = chosen
    tran 2p $stop 0 2p
    if $run = 1
WRITTEN_RUN
    end
  end
MEASUREMENT
end
REPORT
.endc
.end
