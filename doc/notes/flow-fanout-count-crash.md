# OpenROAD crash on the fanout count of the routed logic

The first timing script of the flow counted slew, capacitance and fanout violations with `sta::max_slew_violation_count`, `sta::max_capacitance_violation_count` and `sta::max_fanout_violation_count`. OpenROAD 26Q2 stopped with signal 11 in `sta::CheckFanouts::check` on the third, with both Liberty corners loaded and no fanout limit in the constraints, so the bench failed without figures.

flow/report.tcl now counts slew and capacitance violations only. Fanout is not checked, since neither the constraints nor the flow set a fanout limit.

Run: `bash flow/run.sh` with the fanout count in flow/report.tcl, which ended with "Signal 11 received".
