mr_comp load on the ramp at two compared levels, comparator alone

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* bias: a resistor into an nfet diode, mirrored 1:1 into each comparator's ib
* at about the 10 uA that mr_bias gives it
xrb vdd nb 0 sky130_fd_pr__res_high_po W=1 L=320 mult=1 m=1
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb_lo ib_lo_m nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib_lo ib_lo ib_lo_m 0
xnb_hi ib_hi nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, falling edges at 10.05 ns + k x 20 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)

* Two ramps as mr_ramp makes them, 0.37 uA from a cascoded PMOS source into
* the MIM Cr, released from 0.15 V at 1 us
iref rb 0 0.37u
xpref rb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
vcas cas_src 0 {vdd - 1.1}
rcas cas_src cas 1k
vstart start_src 0 0.15
rstart start_src start 1k
vgo go_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rgo go_src go 1k

xpo_lo k_lo rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpc_lo ramp_lo cas k_lo vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_lo ramp_lo go start 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr_lo ramp_lo 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn_lo inn_lo_src 0 0.45
rinn_lo inn_lo_src inn_lo 1k
xcinn_lo inn_lo 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
rclk_lo clk_src clk_lo 1k
x_lo ramp_lo inn_lo clk_lo out_lo ib_lo pd vdd 0 mr_comp
cout_lo out_lo 0 5f

xpo_hi k_hi rb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpc_hi ramp_hi cas k_hi vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_hi ramp_hi go start 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr_hi ramp_hi 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vinn_hi inn_hi_src 0 0.7
rinn_hi inn_hi_src inn_hi 1k
xcinn_hi inn_hi 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
rclk_hi clk_src clk_hi 1k
x_hi ramp_hi inn_hi clk_hi out_hi ib_hi pd vdd 0 mr_comp
cout_hi out_hi 0 5f

.control
set num_threads=1
save v(ramp_lo) v(ramp_hi) v(inn_lo) v(inn_hi) i(vib_lo)
tran 1n 6u

meas tran ib avg i(vib_lo) from=1u to=2u
let ib_ua = abs(ib) * 1e6
echo "ib_ua = $&ib_ua"

* Least-squares slopes of both ramps from 300 ns after the release to 300 ns
* before the lower one crosses its level, as benches/comp.sp takes them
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
.endc
.end
