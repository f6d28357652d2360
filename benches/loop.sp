MDAC loop gain in amplify by Tian's method, flash loaded
.include ../spice/flash_slice.spice
.include ../spice/flash.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iib 0 ibias 10u
rib ibias 0 10meg

* REFERENCES THROUGH 10 OHM
vcms vcms 0 {vcm}
rcm vcms vcm 10
vrps vrps 0 {vrefp}
rrp vrps vrefp 10
vrns vrns 0 {vrefn}
rrn vrns vrefn 10

* PHASES HELD IN AMPLIFY, DAC AT MID
vphi1 phi1s 0 0
rphi1 phi1s phi1 50
vphi1b phi1bs 0 {vdd}
rphi1b phi1bs phi1b 50
vphi1e phi1es 0 0
rphi1e phi1es phi1e 50
vphi1eb phi1ebs 0 {vdd}
rphi1eb phi1ebs phi1eb 50
vphi2 phi2s 0 {vdd}
rphi2 phi2s phi2 50
vphi2b phi2bs 0 0
rphi2b phi2bs phi2b 50
vsel_low sel_low 0 0
vsel_high sel_high 0 {vdd}
vclk clks 0 0
rclk clks clk 50

* MDAC CORE
xcore bp1p bp2p bp3p bp4p bp1n bp2n bp3n bp4n sump sumn outp outn otap otan cmfb ibias
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_high sel_high sel_high
+ phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vrefn vcm vdd vss mdac_core

* DC PATHS
* The summing nodes and cmfb see only capacitors and off switches in amplify, so these set DC only.
* They are 10 GOhm rather than 1 TOhm because the switch junctions leak about 0.4 pA at ss_hot, which
* would move a 1 TOhm node by 0.4 V. The corners they make sit below 1 kHz, far under the crossover.
rdc_p sump outp 10G
rdc_n sumn outn 10G
vcm_offset cmset ibias dc 0
rdc_cmfb cmset cmfb 10G

* LOOP PROBES AT THE OTA OUTPUTS
vprobe_p outp otap dc 0 ac 0
vprobe_n outn otan dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0

* The default gmin of 1 pS on every junction would pull the summing nodes and cmfb off their levels
* through the DC paths, so it is lowered here.
.option gmin=1e-15

* FLASH LOAD
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 vss ladder
xflash outp outn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ phi1 phi1b phi1e phi1eb phi2 phi2b clk vcm ibias d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vdd vss flash

.control
* The refresh level alone leaves the output CM a few mV off vcm, because the cmfb devices and the
* ibias diode do not sit at the same drain voltage. The offset on the cmfb DC path is therefore found
* by bisection, at most 30 operating points, and printed.
let low = -0.1
let high = 0.1
let step = 0
let cm_error = 1
while step < 30
  let level = (low + high) / 2
  alter vcm_offset dc = level
  op
  let cm_error = (v(outp) + v(outn)) / 2 - v(vcm)
  if cm_error > 0
    let low = level
  else
    let high = level
  end
  if abs(cm_error) < 5e-4
    let step = 30
  end
  let step = step + 1
end
let op_cm_mv = cm_error * 1000
let op_dm_mv = (v(outp) - v(outn)) * 1000
let cmfb_offset_mv = level * 1000
echo op_cm_mv = $&op_cm_mv
echo op_dm_mv = $&op_dm_mv
echo cmfb_offset_mv = $&cmfb_offset_mv

let op_fault = 0
if abs(op_cm_mv) > 10
  let op_fault = 1
end
if abs(op_dm_mv) > 1
  let op_fault = 1
end
if op_fault > 0
  echo error: operating point outside 10 mV CM or 1 mV DM, no loop gain taken
else
  alter @vprobe_n[acphase] = 180
  alter @iprobe_n[acphase] = 180

  * DIFFERENTIAL LOOP
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  ac dec 20 10k 10g
  let vx = (v(outp) - v(outn)) / 2
  let ip = (i(vprobe_p) - i(vprobe_n)) / 2
  set dm_voltage = $curplot
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  ac dec 20 10k 10g
  let vx = (v(outp) - v(outn)) / 2
  let ip = (i(vprobe_p) - i(vprobe_n)) / 2
  let loop = -1 / (1 - 1 / (2 * ({$dm_voltage}.ip * vx - {$dm_voltage}.vx * ip) + {$dm_voltage}.vx + ip))
  let loop_db = db(loop)
  let margin = 180 + 180 / pi * cph(loop)
  meas ac dm_gain_db find loop_db at=10k
  meas ac dm_unity when loop_db=0 fall=last
  meas ac pm_dm_deg find margin when loop_db=0 fall=last

  * COMMON-MODE LOOP
  alter @vprobe_n[acphase] = 0
  alter @iprobe_n[acphase] = 0
  alter iprobe_p acmag = 0
  alter iprobe_n acmag = 0
  alter vprobe_p acmag = 1
  alter vprobe_n acmag = 1
  ac dec 20 10k 10g
  let vx = (v(outp) + v(outn)) / 2
  let ip = (i(vprobe_p) + i(vprobe_n)) / 2
  set cm_voltage = $curplot
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0
  alter iprobe_p acmag = 1
  alter iprobe_n acmag = 1
  ac dec 20 10k 10g
  let vx = (v(outp) + v(outn)) / 2
  let ip = (i(vprobe_p) + i(vprobe_n)) / 2
  let loop = -1 / (1 - 1 / (2 * ({$cm_voltage}.ip * vx - {$cm_voltage}.vx * ip) + {$cm_voltage}.vx + ip))
  let loop_db = db(loop)
  let margin = 180 + 180 / pi * cph(loop)
  meas ac cm_gain_db find loop_db at=10k
  meas ac cm_unity when loop_db=0 fall=last
  meas ac pm_cm_deg find margin when loop_db=0 fall=last
end
.endc
.end
