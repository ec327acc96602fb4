calibrate: oroagc from reset, trim words and branch balance
.include circuits/expgen.sp
.include circuits/oroagc_core.sp
.include circuits/oroagc.sp
.model sar_logic d_cosim(simulation="$ROOT/build/sar_cosim.so")

* The comparator and the op-amp decide within a few ns of each STROBE edge,
* and ngspice resolved them at random with the default truncation tolerance.
* With reltol=1e-4 ngspice chooses its own step, cuts it at each clock and
* strobe edge, and gives the words of a run with a finer step limit.
* KLU solves the extracted core's matrix faster than the default solver.
.option reltol=1e-4
.options klu

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* input at its common mode, control at zero (on VCREF), outputs loaded
vcm cm 0 0.9
rip cm vinp 1k
rin cm vinn 1k
ectl vctl_src 0 vcref 0 1
rctl vctl_src vctl 10k
cloadp voutp 0 2p
cloadn voutn 0 2p

* 1 MHz clock, reset released at 10 us, once the level shifters have settled
* from the control's value at the operating point; the clock stops after 18
* cycles, once DONE is high, as the datasheet allows
vclk clk_src 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u 18)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 10u 0 10.005u {dvdd})
rrst rst_src rst_n 1k

xdut avdd 0 dvdd ibias vinp vinn voutp voutn vctl vcref clk rst_n done oroagc

.control
set num_threads=1
save v(rst_n) v(done) v(dvdd) v(xdut.gtrim4) v(xdut.gtrim3) v(xdut.gtrim2) v(xdut.gtrim1) v(xdut.gtrim0) v(xdut.otrim4) v(xdut.otrim3) v(xdut.otrim2) v(xdut.otrim1) v(xdut.otrim0) v(xdut.xcore.vsrc) v(xdut.xcore.vgen) @r.xdut.xcore.xcmp.xrsa0.rbody[i] @r.xdut.xcore.xcmp.xrsb0.rbody[i]
tran 1n 34u 0 100n
wrdata calibrate_wave.txt v(rst_n) v(done) v(dvdd) v(xdut.gtrim4) v(xdut.gtrim3) v(xdut.gtrim2) v(xdut.gtrim1) v(xdut.gtrim0) v(xdut.otrim4) v(xdut.otrim3) v(xdut.otrim2) v(xdut.otrim1) v(xdut.otrim0)

* time from reset release to DONE
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_time_us = (t_done - t_release) * 1e6
echo cal_time_us = $&cal_time_us

* branch balance from the sense resistors' own currents
let t_untrimmed = t_release - 50n
let t_trimmed = t_done - 20n
meas tran ia0 find @r.xdut.xcore.xcmp.xrsa0.rbody[i] at=t_untrimmed
meas tran ib0 find @r.xdut.xcore.xcmp.xrsb0.rbody[i] at=t_untrimmed
meas tran ia1 find @r.xdut.xcore.xcmp.xrsa0.rbody[i] at=t_trimmed
meas tran ib1 find @r.xdut.xcore.xcmp.xrsb0.rbody[i] at=t_trimmed
let imbalance_untrimmed_pct = 200 * (ia0 - ib0) / (ia0 + ib0)
let imbalance_pct = 200 * (ia1 - ib1) / (ia1 + ib1)
echo imbalance_untrimmed_pct = $&imbalance_untrimmed_pct
echo imbalance_pct = $&imbalance_pct

* op-amp offset left after trim, in operation at zero control
* The converter loop settles within about 12 us of DONE at every corner.
let t_settled = t_done + 16u
meas tran vsrc_end find v(xdut.xcore.vsrc) at=t_settled
meas tran vgen_end find v(xdut.xcore.vgen) at=t_settled
let opamp_offset_uv = (vsrc_end - vgen_end) * 1e6
echo opamp_offset_uv = $&opamp_offset_uv

* frozen words
let t_word = t_done + 1u
meas tran g4 find v(xdut.gtrim4) at=t_word
meas tran g3 find v(xdut.gtrim3) at=t_word
meas tran g2 find v(xdut.gtrim2) at=t_word
meas tran g1 find v(xdut.gtrim1) at=t_word
meas tran g0 find v(xdut.gtrim0) at=t_word
meas tran o4 find v(xdut.otrim4) at=t_word
meas tran o3 find v(xdut.otrim3) at=t_word
meas tran o2 find v(xdut.otrim2) at=t_word
meas tran o1 find v(xdut.otrim1) at=t_word
meas tran o0 find v(xdut.otrim0) at=t_word
let half = v(dvdd)[0] / 2
let gtrim_code = 16 * (g4 gt half) + 8 * (g3 gt half) + 4 * (g2 gt half) + 2 * (g1 gt half) + (g0 gt half)
let otrim_code = 16 * (o4 gt half) + 8 * (o3 gt half) + 4 * (o2 gt half) + 2 * (o1 gt half) + (o0 gt half)
echo gtrim_code = $&gtrim_code
echo otrim_code = $&otrim_code
.endc
.end
