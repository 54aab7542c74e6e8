modramp comparator offset, delay, current, held clock and load on the ramp at three buffer levels

.options klu

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* bias, one of its three equal outputs to each comparator
xbias pd ib1 ib2 ib3 vdd 0 mr_bias

* clock, falling edges at 10.05 ns + k x 20 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)

* ramp, 97 V/ms from 0.12 V at 1 us, into a ramp capacitor of 4 pF
vramp ramp_src 0 pwl(0 0.12 1u 0.12 7.6u 0.7602)
rramp ramp_src inp 1k
xcramp inp 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1

* buffer levels, each held on the 2 pF of vbuf
vinn1 inn1_src 0 0.2
rinn1 inn1_src inn1 1k
xcinn1 inn1 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vinn2 inn2_src 0 0.45
rinn2 inn2_src inn2 1k
xcinn2 inn2 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vinn3 inn3_src 0 0.7
rinn3 inn3_src inn3 1k
xcinn3 inn3 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

vsup1 vdd vdd1 0
rclk1 clk_src clk1 1k
x1 inp inn1 clk1 out1 ib1 pd vdd1 0 mr_comp
cout1 out1 0 5f
rclk2 clk_src clk2 1k
x2 inp inn2 clk2 out2 ib2 pd vdd 0 mr_comp
cout2 out2 0 5f
rclk3 clk_src clk3 1k
x3 inp inn3 clk3 out3 ib3 pd vdd 0 mr_comp
cout3 out3 0 5f

* copies of x1 and x3 on a ramp node of their own, and on vdda stepped by
* 150 mV towards the middle of 1.62 to 1.98 V with a bias on that supply
.param away={vdd < 1.7 ? -1 : 1}
vstep vstep 0 {vdd - away*0.15}
xbias_step pd ib4 ib5 ib6 vstep 0 mr_bias
rramp2 ramp_src inp2 1k
xcramp2 inp2 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
rclk4 clk_src clk4 1k
x4 inp2 inn1 clk4 out4 ib4 pd vstep 0 mr_comp
cout4 out4 0 5f
rclk5 clk_src clk5 1k
x5 inp2 inn3 clk5 out5 ib5 pd vstep 0 mr_comp
cout5 out5 0 5f

* Two ramps as mr_ramp makes them, 0.37 uA from a cascoded PMOS source into
* the MIM Cr, released from 0.15 V at 1 us. One is compared at 0.45 V and the
* other at 0.70 V, each on a buffer level of its own.
iref rb 0 0.37u
xpref rb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
vcas cas_src 0 {vdd - 1.1}
rcas cas_src cas 1k
vstart start_src 0 0.15
rstart start_src start 1k
vgo go_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rgo go_src go 1k
xbias_load pd ib7 ib8 ib9 vdd 0 mr_bias

xpo_lo k_lo rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpc_lo ramp_lo cas k_lo vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_lo ramp_lo go start 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr_lo ramp_lo 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn_lo inn_lo_src 0 0.45
rinn_lo inn_lo_src inn_lo 1k
xcinn_lo inn_lo 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
rclk_lo clk_src clk_lo 1k
x_lo ramp_lo inn_lo clk_lo out_lo ib7 pd vdd 0 mr_comp
cout_lo out_lo 0 5f

xpo_hi k_hi rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpc_hi ramp_hi cas k_hi vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_hi ramp_hi go start 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr_hi ramp_hi 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn_hi inn_hi_src 0 0.7
rinn_hi inn_hi_src inn_hi 1k
xcinn_hi inn_hi 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
rclk_hi clk_src clk_hi 1k
x_hi ramp_hi inn_hi clk_hi out_hi ib8 pd vdd 0 mr_comp
cout_hi out_hi 0 5f

* A copy whose clock is held low between ramps, as mr_top gates it. It decides
* high on its first ramp, holds that for 4.8 us with its clock low while the
* ramp resets, and must give a clean low at the first clock after the release.
vramp6 ramp6_src 0 pwl(0 0.6 0.3u 0.6 0.4u 0.15 5u 0.15 7.5u 0.3925)
rramp6 ramp6_src inp6 1k
xcramp6 inp6 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn6 inn6_src 0 0.3
rinn6 inn6_src inn6 1k
xcinn6 inn6 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vclk6a clk6_mid 0 pwl(0 0 0.1001u 0 0.1002u {vdd} 0.11u {vdd} 0.1101u 0 0.1201u 0 0.1202u {vdd} 0.13u {vdd} 0.1301u 0)
vclk6b clk6_src clk6_mid pulse(0 {vdd} 5u 100p 100p 9.9n 20n)
rclk6 clk6_src clk6 1k
x6 inp6 inn6 clk6 out6 ib9 pd vdd 0 mr_comp
cout6 out6 0 5f

* A copy on a ramp that rests at its compared level and is kicked 21 mV down
* in 4 ns at the release, as mr_ramp's output is. Its latch clock is gated as
* in mr_top, where the release and the gate come about 5 ns after a rising clock
* edge, so the clock rises at the release and falls 5 ns later. The decision
* held before the release is high, and the first one after it must read low.
xbias_kick pd ib10 ib11 ib12 vdd 0 mr_bias
vramp7 ramp7_src 0 pwl(0 0.6 0.3u 0.6 0.4u 0.2 5.005u 0.2 5.009u 0.179 7.5u 0.4206)
rramp7 ramp7_src inp7 100
xcramp7 inp7 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn7 inn7_src 0 0.2
rinn7 inn7_src inn7 1k
xcinn7 inn7 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vclk7a clk7_mid 0 pwl(0 0 0.1001u 0 0.1002u {vdd} 0.11u {vdd} 0.1101u 0 0.1201u 0 0.1202u {vdd} 0.13u {vdd} 0.1301u 0 5.005u 0 5.0051u {vdd} 5.0099u {vdd} 5.01u 0)
vclk7b clk7_src clk7_mid pulse(0 {vdd} 5.02u 100p 100p 9.9n 20n)
rclk7 clk7_src clk7 1k
x7 inp7 inn7 clk7 out7 ib10 pd vdd 0 mr_comp
cout7 out7 0 5f

.control
set num_threads=1
save v(vdd) v(inp) v(inn1) v(inn2) v(inn3) v(out1) v(out2) v(out3) i(vsup1)
save v(x1.da) v(x1.db) v(x3.da) v(x3.db) v(x4.da) v(x4.db) v(x5.da) v(x5.db)
save v(ramp_lo) v(ramp_hi) v(inn_lo) v(inn_hi) v(inp6) v(out6) v(out7)
tran 1n 7.5u

* The decision is taken at the last falling clock edge before out rises. The
* offset is the ramp's mean over that edge and the one before, less inn.
meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
let period = 20e-9
let first = 10.05e-9
foreach k 1 2 3
  let crossing = 0
  meas tran crossing when v(out$k)=$&half rise=1 td=1u
  let edge = first + period * floor((crossing - first) / period)
  let before = edge - period
  meas tran vedge find v(inp) at=$&edge
  meas tran vbefore find v(inp) at=$&before
  meas tran vlevel find v(inn$k) at=$&edge
  let offset_mv = ((vedge + vbefore) / 2 - vlevel) * 1e3
  let delay_ns = (crossing - edge) * 1e9
  echo "offset_mv = $&offset_mv"
  echo "delay_ns = $&delay_ns"
end

meas tran isup avg i(vsup1) from=1.2u to=1.7u
let icomp_ua = abs(isup) * 1e6
echo "icomp_ua = $&icomp_ua"

* The step moves the decision by the shift of the preamp's zero crossing on
* the 97 V/ms ramp, in LSB at the buffer output. Its latch sees the preamp's
* gain of about 8 in front of it, so the latch's own part is left out.
let lsb = 1.95e-3
let rate = 97e3
meas tran cross1 when v(x1.da)=v(x1.db) fall=1 td=1u
meas tran cross3 when v(x3.da)=v(x3.db) fall=1 td=1u
meas tran cross4 when v(x4.da)=v(x4.db) fall=1 td=1u
meas tran cross5 when v(x5.da)=v(x5.db) fall=1 td=1u
let shift_lo = abs(cross4 - cross1) * rate / lsb
let shift_hi = abs(cross5 - cross3) * rate / lsb
let decision_vdda_lsb = shift_lo
if shift_hi > shift_lo
  let decision_vdda_lsb = shift_hi
end
echo "decision_vdda_lsb = $&decision_vdda_lsb"

* Kickback as the largest swing on the held level over five clock cycles
meas tran kmax max v(inn2) from=3u to=3.1u
meas tran kmin min v(inn2) from=3u to=3.1u
let kick_mv = (kmax - kmin) * 1e3
echo "kick_mv = $&kick_mv"

* gated clock: held decision, first decision after the release, and offset
meas tran held_min min v(out6) from=0.2u to=4.99u
meas tran first_max max v(out6) from=5.015u to=5.04u
meas tran crossing6 when v(out6)=$&half rise=1 td=5.05u
let edge6 = 5.0101e-6 + period * floor((crossing6 - 5.0101e-6) / period)
meas tran vedge6 find v(inp6) at=$&edge6
let before6 = edge6 - period
meas tran vbefore6 find v(inp6) at=$&before6
let gated_held_v = held_min
let gated_first_v = first_max
let gated_offset_mv = ((vedge6 + vbefore6) / 2 - 0.3) * 1e3
echo "gated_held_v = $&gated_held_v"
echo "gated_first_v = $&gated_first_v"
echo "gated_offset_mv = $&gated_offset_mv"

* kicked release: the output after the first evaluation, just before the next
* rising clock edge at 5.02 us. It is printed as a magnitude, since a low
* output read a few mV below ground at ss_cold.
meas tran kick_first find v(out7) at=5.0195u
let kick_first_v = abs(kick_first)
echo "kick_first_v = $&kick_first_v"

* Load on the ramp: least-squares slopes of both ramps from 300 ns after the
* release to 300 ns before the lower one crosses its level, as the block runs
* fit them, and the change of slope per volt of compared level.
let release = 1e-6
meas tran cross_lo when v(ramp_lo)=v(inn_lo) rise=1 td=1u
meas tran level_lo find v(inn_lo) at=cross_lo
meas tran level_hi find v(inn_hi) at=cross_lo
let fit_from = release + 300e-9
let fit_to = cross_lo - 300e-9
let fit_mid = (fit_from + fit_to) / 2
let fit_span = fit_to - fit_from
let moment_lo = (time - fit_mid) * v(ramp_lo)
let moment_hi = (time - fit_mid) * v(ramp_hi)
meas tran sum_lo integ moment_lo from=$&fit_from to=$&fit_to
meas tran sum_hi integ moment_hi from=$&fit_from to=$&fit_to
let slope_lo = 12 * sum_lo / fit_span^3
let slope_hi = 12 * sum_hi / fit_span^3
let load_pct_per_v = abs((slope_lo / slope_hi - 1) / (level_hi - level_lo)) * 100
if fit_span > 1e-6
  echo "load_pct_per_v = $&load_pct_per_v"
end
rusage tranpoints
.endc
.end
