# False shorts in the routed logic after extraction

The first timing script of the flow ran `drt::check_drc` on the routed block after `extract_parasitics`. It reported 220 violations (119 shorts, 54 metal spacing, 47 minimum area), all on met1, while the detailed router had ended its third iteration with none.

In a fresh OpenROAD session on the same 5_route.odb, `drt::check_drc` found no violation, before and after the fill cells were placed. The same session with `extract_parasitics` run first gave the 220 again, so the extraction alone changes what the checker reads, and the shorts are not in the layout.

flow/report.tcl now runs `drt::check_drc` and `check_antennas` before the extraction, and reads the slack after it.

Run: `bash flow/run.sh`, then `drt::check_drc` by hand in OpenROAD on build/flow/results/sky130hd/joivane_logic/base/5_route.odb, with and without `extract_parasitics` before it.
