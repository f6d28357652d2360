clkdiv: duty, skew, first edge, runt pulses and reset release windows

Vdd vdd 0 {vdd}
Vclk clk2_source 0 pulse(0 {vdd} 0 0.5n 0.5n 15.5n 32n)
Rclk clk2_source clk2 50

* RESET
* Eight windows of 292 ns, each 4 ns longer than 9 clk2 periods, so the release of rst_n moves by 4 ns
* against clk2 from one window to the next and falls once on each clk2 edge (windows 0 and 4). rst_n is
* low from 10 ns into each window for 38.25 ns, which always holds a clk2 rise that sets clka high.
Vrst rst_source 0 pulse(0 {vdd} 48n 0.5n 0.5n 253.25n 292n)
Rrst rst_source rst_n 50

xdut clk2 rst_n clka clkb rsta_n rstb_n vdd 0 clkdiv

* LOADS
* Each clock line ends on the 2/1 um input inverter of one clock generator (3.8 fF at tt), and each reset on
* the 13 reset pins of one correction logic (3.6 fF each); rstb_n also resets the interleaving logic, taken
* at as many pins again.
cin_clka clka 0 4f
cin_clkb clkb 0 4f
cin_rsta rsta_n 0 47f
cin_rstb rstb_n 0 94f
cw_clka clka 0 50f
cw_clkb clkb 0 50f
cw_rsta rsta_n 0 50f
cw_rstb rstb_n 0 50f

.option klu method=gear
.tran 0.1n 2336n 0 0.1n

.control
run
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* WORST OVER THE RELEASES
let errors = 0
let missing = 0
let delay_max = -1
let clka_high = 1
let clka_low = 1
let clkb_high = 1
let clkb_low = 1
let skew_fr = 0
let skew_rf = 0
let duty_a = 50
let duty_b = 50
let rsta_min = 1
let rsta_max = -1
let rstb_min = 1
let rstb_max = -1
let order_min = 1
let margin_min = 1

* ONE WINDOW PER RELEASE
let k = 0
repeat 8
  let release = 48.25e-9 + 292e-9 * k

  * A meas that finds no edge keeps the value it had, so each starts from -1 and a window with any left
  * counts as missing.
  foreach name fa1 ra1 fa2 ra2 rb1 fb1 rb2 fb2 held_a held_b clk2_rise rsta_rise rstb_rise clka_rise clkb_rise clk2_next clk2_last
    let $name = -1
  end
  meas tran fa1 when v(clka)=$&half fall=1 td=$&release
  meas tran ra1 when v(clka)=$&half rise=1 td=$&release
  meas tran fa2 when v(clka)=$&half fall=2 td=$&release
  meas tran ra2 when v(clka)=$&half rise=2 td=$&release
  meas tran rb1 when v(clkb)=$&half rise=1 td=$&release
  meas tran fb1 when v(clkb)=$&half fall=1 td=$&release
  meas tran rb2 when v(clkb)=$&half rise=2 td=$&release
  meas tran fb2 when v(clkb)=$&half fall=2 td=$&release

  * First edge: clka falls at a clk2 rise, clkb rises with it, and neither moves before.
  let settled = fa1 - 0.5e-9
  meas tran held_a min v(clka) from=$&release to=$&settled
  meas tran held_b max v(clkb) from=$&release to=$&settled
  let before = fa1 - 3e-9
  meas tran clk2_rise when v(clk2)=$&half rise=1 td=$&before
  let delay = fa1 - clk2_rise
  if delay le 0 | ra1 lt fa1 | fb1 lt rb1 | abs(rb1 - fa1) gt 0.5e-9 | held_a lt high | held_b gt low
    let errors = errors + 1
  end
  let delay_max = max(delay_max, delay)

  * Pulses and skew
  let clka_low = min(clka_low, min(ra1 - fa1, ra2 - fa2))
  let clka_high = min(clka_high, fa2 - ra1)
  let clkb_high = min(clkb_high, min(fb1 - rb1, fb2 - rb2))
  let clkb_low = min(clkb_low, rb2 - fb1)
  let skew_fr = max(skew_fr, max(abs(rb1 - fa1), abs(rb2 - fa2)))
  let skew_rf = max(skew_rf, max(abs(fb1 - ra1), abs(fb2 - ra2)))
  let duty = 100 * (fa2 - ra1) / (ra2 - ra1)
  if abs(duty - 50) gt abs(duty_a - 50)
    let duty_a = duty
  end
  let duty = 100 * (fb1 - rb1) / (rb2 - rb1)
  if abs(duty - 50) gt abs(duty_b - 50)
    let duty_b = duty
  end

  * Reset releases, each against the last rise of its own clock
  meas tran rsta_rise when v(rsta_n)=$&half rise=1 td=$&release
  meas tran rstb_rise when v(rstb_n)=$&half rise=1 td=$&release
  let before = rsta_rise - 64e-9
  meas tran clka_rise when v(clka)=$&half rise=1 td=$&before
  let before = rstb_rise - 64e-9
  meas tran clkb_rise when v(clkb)=$&half rise=1 td=$&before
  let rsta_min = min(rsta_min, rsta_rise - clka_rise)
  let rsta_max = max(rsta_max, rsta_rise - clka_rise)
  let rstb_min = min(rstb_min, rstb_rise - clkb_rise)
  let rstb_max = max(rstb_max, rstb_rise - clkb_rise)
  let order_min = min(order_min, rstb_rise - rsta_rise)
  meas tran clk2_next when v(clk2)=$&half rise=1 td=$&rstb_rise
  let before = rstb_rise - 32e-9
  meas tran clk2_last when v(clk2)=$&half rise=1 td=$&before
  let margin_min = min(margin_min, min(clk2_next - rstb_rise, abs(rstb_rise - clk2_last)))

  let found = (fa1 gt 0) & (ra1 gt 0) & (fa2 gt 0) & (ra2 gt 0) & (rb1 gt 0) & (fb1 gt 0) & (rb2 gt 0) & (fb2 gt 0)
  let found = found & (held_a ge 0) & (held_b ge 0) & (clk2_rise gt 0) & (rsta_rise gt 0) & (rstb_rise gt 0)
  let found = found & (clka_rise gt 0) & (clkb_rise gt 0) & (clk2_next gt 0) & (clk2_last gt 0)
  if found eq 0
    let missing = missing + 1
  end

  let at = release * 1e9
  let t0 = fa1 * 1e9
  let d = delay * 1e9
  let ra = (rsta_rise - clka_rise) * 1e9
  let rb = (rstb_rise - clkb_rise) * 1e9
  echo "release at $&at ns: clka falls at $&t0 ns, $&d ns after clk2, rsta_n $&ra ns and rstb_n $&rb ns after their clocks rise"
  let k = k + 1
end

* FIGURES
let first_edge_delay_ns = delay_max * 1e9
let clka_high_ns = clka_high * 1e9
let clka_low_ns = clka_low * 1e9
let clkb_high_ns = clkb_high * 1e9
let clkb_low_ns = clkb_low * 1e9
let skew_fall_rise_ns = skew_fr * 1e9
let skew_rise_fall_ns = skew_rf * 1e9
let rsta_min_ns = rsta_min * 1e9
let rsta_max_ns = rsta_max * 1e9
let rstb_min_ns = rstb_min * 1e9
let rstb_max_ns = rstb_max * 1e9
let rstb_lag_ns = order_min * 1e9
let rstb_clk2_margin_ns = margin_min * 1e9
echo "edges_missing = $&missing"
echo "first_edge_errors = $&errors"
echo "first_edge_delay_ns = $&first_edge_delay_ns"
echo "duty_a_pct = $&duty_a"
echo "duty_b_pct = $&duty_b"
echo "skew_fall_rise_ns = $&skew_fall_rise_ns"
echo "skew_rise_fall_ns = $&skew_rise_fall_ns"
echo "clka_high_ns = $&clka_high_ns"
echo "clka_low_ns = $&clka_low_ns"
echo "clkb_high_ns = $&clkb_high_ns"
echo "clkb_low_ns = $&clkb_low_ns"
echo "rsta_min_ns = $&rsta_min_ns"
echo "rsta_max_ns = $&rsta_max_ns"
echo "rstb_min_ns = $&rstb_min_ns"
echo "rstb_max_ns = $&rstb_max_ns"
echo "rstb_lag_ns = $&rstb_lag_ns"
echo "rstb_clk2_margin_ns = $&rstb_clk2_margin_ns"

* SUPPLY CURRENT
meas tran idd avg i(Vdd) from=2240n to=2304n
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"

rusage time tranpoints traniter
write stress.raw
.endc
.end
