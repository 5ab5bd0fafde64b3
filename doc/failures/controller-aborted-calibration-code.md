# An aborted amplitude search kept its trial code

The amplitude SAR drove each trial code onto the outputs and only replaced it when the search finished. A restart
written on trial 48, with the edge at 37, left bias at 48 through the next soft-start and band search, 11 codes
past the edge. Clearing enable or setting manual on a trial did the same. In the logic bench with the RTL of ea40e0d, bias stayed
48 in SOFTSTART after the restart and 32 in IDLE after enable was cleared on trial 32, and after manual was set and
cleared on trial 48 the loop locked with bias 48.

amp_cal now returns the default code (40) when its run ends before the search does. A restart after a finished
calibration still keeps the calibrated code. The ampcal_abort case aborts on trial 48 by restart, by enable and by
manual, and reset_restart restarts on the first trial; both check bias 40 up to the next AMPCAL and the calibrated
bias at lock (commit 2abf7db).
