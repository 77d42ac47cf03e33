buffer_swing: out_buffer from a 4 GHz tap into the serializer input stage

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlists/bias.spice
.include ../build/netlists/out_buffer.spice
.include serializer_input.sp

.param period=250p edge=25p

* supplies, the buffer on its own source
Vccb vccb 0 {vcc}
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

Xbias vbn vlow ipump iv2i 0 vcc vdd 0 bias
* receiving diodes on the sinks
XMpump ipump ipump vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMv2i iv2i iv2i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* level-1 clock from a ring tap, 250 ohm source
Vckp ckp 0 pulse({vcc - 0.3} {vcc} 0 {edge} {edge} {period / 2 - edge} {period})
Vckn ckn 0 pulse({vcc} {vcc - 0.3} 0 {edge} {edge} {period / 2 - edge} {period})
Rsp ckp in_p 250
Rsn ckn in_n 250

* tap wire estimate
Ctp in_p 0 10f
Ctn in_n 0 10f

Xbuffer in_p in_n out_p out_n vbn vccb 0 out_buffer
Xload out_p out_n vcc 0 serializer_input

.control
set num_threads=1
option method=trap
tran 1p 5n 0 5p

let din = v(in_p) - v(in_n)
let dout = v(out_p) - v(out_n)
meas tran dout_max max dout from=3n to=5n
meas tran dout_min min dout from=3n to=5n
meas tran t_in find time when din=0 rise=13
meas tran t_out when dout=0 rise=1 from=t_in
meas tran t_rise when dout=0 rise=14
meas tran t_fall when dout=0 fall=14
meas tran t_next when dout=0 rise=15
let pbuf = -i(vccb) * v(vccb)
meas tran icc_avg avg i(vccb) from=3n to=5n
meas tran power_avg avg pbuf from=3n to=5n
let swing_diff_mv = (dout_max - dout_min) * 1e3
let delay_ps = (t_out - t_in) * 1e12
let duty_pct = (t_fall - t_rise) / (t_next - t_rise) * 100
let icc_ma = -icc_avg * 1e3
let power_mw = power_avg * 1e3
echo "swing_diff_mv = $&swing_diff_mv"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "icc_ma = $&icc_ma"
echo "power_mw = $&power_mw"
.endc

.end
