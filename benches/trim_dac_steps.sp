Goatrim trim_dac bench: the block alone on an ideal 50 nA bias, output held at 0.25 V; current at codes 0..31
* i0_na, i31_na: output current at codes 0 and 31 (half = 0); lsb_na = (i31 - i0) / 31
* step_ratio: largest over smallest step between neighbouring codes 0..31; half_lsb: the half bit's step in LSB

Vdd vdd 0 {vdd}
* the bias block sinks 50 nA from the cell's diode
Ib ib_trim 0 50n
* itrim_p into a fixed 0.25 V, about the disc load's voltage at rest
Vout itrim_p 0 dc 0.25
* the code: one DC source (0..31) decoded into full-swing bits that follow {vdd}; hsel sets half
Vcode code 0 dc 0
Vhs hsel 0 dc 0
B4 trim4 0 V = v(vdd)*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
B3 trim3 0 V = v(vdd)*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
B2 trim2 0 V = v(vdd)*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
B1 trim1 0 V = v(vdd)*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
B0 trim0 0 V = v(vdd)*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bh half 0 V = v(vdd)*v(hsel)
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_trim itrim_p trim_dac

.control
option reltol=1e-6
setplot const
let iout = vector(32)
let ih = 0
let c = 0
while c < 32
  alter vcode dc = $&c
  op
* current out of itrim_p into the 0.25 V source
  let const.iout[const.c] = i(vout)
  destroy
  setplot const
  let c = c + 1
end
alter vcode dc = 0
alter vhs dc = 1
op
let const.ih = i(vout)
destroy
setplot const
let st = iout[1,31] - iout[0,30]
let lsb = (iout[31] - iout[0]) / 31
let ratio = vecmax(st) / vecmin(st)
let hlsb = (ih - iout[0]) / lsb
let i0 = iout[0] * 1e9
let i31 = iout[31] * 1e9
let lsbna = lsb * 1e9
echo "i0_na = $&i0"
echo "i31_na = $&i31"
echo "lsb_na = $&lsbna"
echo "step_ratio = $&ratio"
echo "half_lsb = $&hlsb"
.endc
.end
