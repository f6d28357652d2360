# OpenROAD crash on the fanout count of the routed logic

The first timing script of the flow counted slew, capacitance and fanout violations with `sta::max_slew_violation_count`, `sta::max_capacitance_violation_count` and `sta::max_fanout_violation_count`. OpenROAD 26Q2 stopped with signal 11 in `sta::CheckFanouts::check` on the third, with both Liberty corners loaded and no fanout limit in the constraints, so the bench failed without figures.

flow/report.tcl now counts slew and capacitance violations only. Fanout is not checked, since flow/constraint.sdc sets no fanout limit.

Run: flow/report.tcl with the fanout count, by hand in OpenROAD on the routed block of `bash flow/run.sh`, which ended with "Signal 11 received".
