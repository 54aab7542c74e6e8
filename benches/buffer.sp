mr_buf step, transfer and supply current

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bus source, 0.2 V to 0.70 V with a 1 ns edge at 100 ns
vbus src vssa dc 0.2 pwl(0 0.2 100n 0.2 101n 0.70)
rbus src inp 1k
cbus inp vssa 0.2p

* bias on its own supply, so the buffer's current is measured alone
vddb vddb 0 {vdd}
vpd pd_src vssa 0
rpd pd_src pd 1k
xbias pd ib ib_comp ib_ramp vddb vssa mr_bias
xramp_load ib_ramp ib_ramp vddb vddb sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer in unity feedback
x1 inp out out ib pd vdda vssa mr_buf

* vbuf MIM, comparator with its clock held low, and wiring
xvbuf out vssa sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
vramp ramp_src vssa 0.45
rramp ramp_src ramp 1k
vclk clk_src vssa 0
rclk clk_src clk 1k
xcomp ramp out clk cmp ib_comp pd vddb vssa mr_comp
cwire out vssa 20f

* second copy held in power-down on its own supply
vddpd vddpd 0 {vdd}
xpd inp outpd outpd ibpd vddpd vddpd vssa mr_buf
cpd outpd vssa 80f

.control
set num_threads=1
save out vdda#branch vddpd#branch
tran 0.1n 1.1u

* settling to 0.5 mV of the final value
let final = out[length(out) - 1]
let err = abs(out - final)
meas tran t_out when err=0.5m cross=last
let settle = (t_out - 100n) * 1e9
echo settle_ns = $&settle

* supply current before the step, active and in power-down
meas tran i_on avg vdda#branch from=40n to=95n
meas tran i_off avg vddpd#branch from=40n to=95n
let iq = -i_on * 1e6
let ipd = -i_off * 1e6
echo iq_ua = $&iq
echo ipd_ua = $&ipd

* offset along the bus range, and its bend at the bottom
* The bend is the offset at 0.2 V less the straight line through the offsets
* at 0.3 and 0.7 V, printed as a magnitude. Near 0.2 V the output stack has the
* least headroom, so that is where the buffer's gain falls first.
save inp out
dc vbus 0.2 0.7 0.05
let offset = (v(out) - v(inp)) * 1e3
let offset_020_mv = offset[0]
let offset_030_mv = offset[2]
let offset_045_mv = offset[5]
let offset_070_mv = offset[10]
let line_020 = offset_030_mv - (offset_070_mv - offset_030_mv) / 4
let bend_020_mv = abs(offset_020_mv - line_020)
echo offset_020_mv = $&offset_020_mv
echo offset_030_mv = $&offset_030_mv
echo offset_045_mv = $&offset_045_mv
echo offset_070_mv = $&offset_070_mv
echo bend_020_mv = $&bend_020_mv
.endc
.end
