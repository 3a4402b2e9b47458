VREF DAC code table
* Code bits come through 1 kOhm, about a logic cell's output resistance.
Vsupply vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k
Vcode5 code5_source 0 0
Vcode4 code4_source 0 0
Vcode3 code3_source 0 0
Vcode2 code2_source 0 0
Vcode1 code1_source 0 0
Vcode0 code0_source 0 0
Rcode5 code5_source code5 1k
Rcode4 code4_source code4 1k
Rcode3 code3_source code3 1k
Rcode2 code2_source code2 1k
Rcode1 code1_source code1 1k
Rcode0 code0_source code0 1k
Xdac code5 code4 code3 code2 code1 code0 en vref vdd 0 vref_dac
* two slicer reference gates, estimated
Cslicers vref 0 10f

.control
* Go straight to gmin stepping, because plain Newton needs about 1000 iterations
* on the decode stacks.
option noopiter
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set code = 0
while $code < 64
  let code_now = $code
  let level5 = $supply * floor(code_now / 32)
  let level4 = $supply * (floor(code_now / 16) - 2 * floor(code_now / 32))
  let level3 = $supply * (floor(code_now / 8) - 2 * floor(code_now / 16))
  let level2 = $supply * (floor(code_now / 4) - 2 * floor(code_now / 8))
  let level1 = $supply * (floor(code_now / 2) - 2 * floor(code_now / 4))
  let level0 = $supply * (code_now - 2 * floor(code_now / 2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let millivolts = 1000 * v(vref)
  if $code < 10
    echo vref_code0{$code}_mv = $&millivolts
  else
    echo vref_code{$code}_mv = $&millivolts
  end
  if $code = 32
    let microamps = -1e6 * i(vsupply)
    echo vref_current_ua = $&microamps

    * end switch shares of the string
    let string_v = v(xdac.top) - v(xdac.bottom)
    let top_pct = 100 * (v(vdd) - v(xdac.top)) / string_v
    let bottom_pct = 100 * v(xdac.bottom) / string_v
    echo vref_top_switch_pct = $&top_pct
    echo vref_bottom_switch_pct = $&bottom_pct
  end
  let code_next = $code + 1
  set code = "$&code_next"
end

* string cut off
alter ven dc = 0
op
let nanoamps = -1e9 * i(vsupply)
echo vref_off_current_na = $&nanoamps
let idle_mv = 1000 * v(vref)
echo vref_idle_mv = $&idle_mv
let supply_mv = 1000 * $supply
echo vref_supply_mv = $&supply_mv
.endc
.end
