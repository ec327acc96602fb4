whole: oroagc calibrates, then a 20 kHz tone at each end of the control span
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

* 1 mV peak differential tone on the 0.9 V common mode
vcm cm 0 0.9
vip vip_src cm sin(0 0.5m 20k)
vin vin_src cm sin(0 -0.5m 20k)
rip vip_src vinp 1k
rin vin_src vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p

* control at the bottom of the span, then at the top from 110 us
* The post script fits one whole period of the tone in each window, 60 to
* 110 us and 116 to 166 us. The bottom window opens once the converter's slow
* climb after CAL has settled to 1% at tt, and the recovery row judges that
* climb on its own.
ectl vctl_zero 0 vcref 0 1
vstep vctl_src vctl_zero pwl(0 -0.15 110u -0.15 110.1u 0.15)
rctl vctl_src vctl 10k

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
save v(done) v(voutp) v(voutn) i(vavdd)
tran 1n 167u 0 100n

* AVDD current over the top window's whole period
meas tran idd_top avg i(vavdd) from=116u to=166u
let idd_ua = -idd_top * 1e6
echo idd_ua = $&idd_ua

* differential output and DONE for the tone fit
let vout = v(voutp) - v(voutn)
wrdata whole.dat vout v(done)
.endc
.end
