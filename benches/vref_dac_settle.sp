VREF DAC wake from idle and full-scale code steps
* The code starts at 0 or 63 (start_high, set by the caller), en rises at 10 ns, the code
* jumps to the other end at 200 ns and back at 400 ns. Sources have 1 kOhm and 100 ps edges.
.param edge=100p
.param start_level={vdd*start_high}
.param other_level={vdd*(1-start_high)}
Vsupply vdd 0 {vdd}
Ven en_source 0 pwl(0 0 10n 0 {10n+edge} {vdd})
Ren en_source en 1k
Vcode5 code5_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Vcode4 code4_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Vcode3 code3_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Vcode2 code2_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Vcode1 code1_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Vcode0 code0_source 0 pwl(0 {start_level} 200n {start_level} {200n+edge} {other_level} 400n {other_level} {400n+edge} {start_level})
Rcode5 code5_source code5 1k
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Xdac code5 code4 code3 code2 code1 code0 en vref vdd 0 vref_dac
* the byte's VREF load: route and the 16 slicers' reference inputs, clocks parked low as in idle
Cw_vref_route vref 0 80f
Vdata data 0 {vdd/2}
Xslicers data vref 0 q qb vdd 0 slicer m=16 copies=16
* With en low the string floats, so VREF's idle level is set by leakage alone. At ss_cold the
* operating point does not converge from scratch with this load, so VREF is seeded where the
* leakage leaves it (0.78 V); the solution is still the circuit's own.
.nodeset v(vref)=0.78

.control
* Go straight to gmin stepping, because plain Newton needs about 1000 iterations
* on the decode stacks.
option noopiter
tran 1n 600n

* settled levels
meas tran vref_idle_v find v(vref) at=9n
meas tran vref_start_v find v(vref) at=195n
meas tran vref_other_v find v(vref) at=395n
meas tran vref_return_v find v(vref) at=595n
let lsb = abs(vref_other_v - vref_start_v) / 63
let idle_lsb = abs(vref_idle_v - vref_start_v) / lsb
echo vref_idle_lsb = $&idle_lsb

* wake, skipped when vref idles inside the band
let wake_ns = 0
if idle_lsb > 0.5
  let wake_band = vref_start_v + 0.5 * lsb * (vref_idle_v - vref_start_v) / abs(vref_idle_v - vref_start_v)
  meas tran wake_cross when v(vref)=$&wake_band cross=last from=10n to=195n
  let wake_ns = (wake_cross - 10n) * 1e9
end
echo vref_wake_ns = $&wake_ns

* code steps
let away_band = vref_other_v + 0.5 * lsb * (vref_start_v - vref_other_v) / abs(vref_start_v - vref_other_v)
let back_band = vref_return_v + 0.5 * lsb * (vref_other_v - vref_return_v) / abs(vref_other_v - vref_return_v)
meas tran away_cross when v(vref)=$&away_band cross=last from=200n to=395n
meas tran back_cross when v(vref)=$&back_band cross=last from=400n to=595n
let away_ns = (away_cross - 200n) * 1e9
let back_ns = (back_cross - 400n) * 1e9
echo vref_step_away_ns = $&away_ns
echo vref_step_back_ns = $&back_ns
.endc
.end
