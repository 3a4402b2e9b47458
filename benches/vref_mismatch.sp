VREF DAC worst DNL over all 64 codes
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 en vref vdd 0 vref_dac

.control
* Go straight to gmin stepping, because plain Newton needs about 1000 iterations
* on the decode stacks.
option noopiter
let table = vector(64)
set table_plot = $curplot
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot $table_plot
let code = 0
while code < 64
  let level5 = $supply * floor(code / 32)
  let level4 = $supply * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = $supply * (floor(code / 8) - 2 * floor(code / 16))
  let level2 = $supply * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = $supply * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = $supply * (code - 2 * floor(code / 2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let level = v(vref)
  setplot $table_plot
  let table[code] = op.level
  let code = code + 1
end

* DNL against the end-point LSB
let lsb = (table[63] - table[0]) / 63
let steps = table[1,63] - table[0,62]
let dnl = steps / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
echo dnl_lsb = $&dnl_lsb
.endc
.end
