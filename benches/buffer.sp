mr_buf step, transfer and supply current

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bus source, 0.2 V to 0.70 V with a 1 ns edge at 100 ns
vbus src vssa dc 0.2 pwl(0 0.2 100n 0.2 101n 0.70)
rbus src inp 1k
cbus inp vssa 0.2p

* buffer in unity feedback
* the 10 uA sink on ib stands in for mr_bias until its netlist builds
vpd pd vssa 0
iib ib vssa 10u
x1 inp out out ib pd vdda vssa mr_buf

* vbuf MIM, comparator input and wiring
xvbuf out vssa sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
ccomp out vssa 30f
cwire out vssa 50f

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

* transfer from 0.2 V to 0.70 V, cubic fit around 0.45 V
save inp out
dc vbus 0.2 0.7 0.01
let s = v(inp) - 0.45
let y = v(out)
let m2 = mean(s * s)
let m4 = mean(s * s * s * s)
let p2 = s * s - m2
let p3 = s * s * s - s * m4 / m2
let b0 = mean(y)
let b1 = mean(y * s) / m2
let b2 = mean(y * p2) / mean(p2 * p2)
let b3 = mean(y * p3) / mean(p3 * p3)
let a1 = b1 - b3 * m4 / m2
let a0 = b0 - b2 * m2
let bend = abs(b2 * s * s + b3 * s * s * s)
let offset = (a0 - 0.45) * 1e3
let gainerr = (a1 - 1) * 100
let nl = vecmax(bend) / (a1 * 0.6) * 100
echo offset_mv = $&offset
echo gain_err_pct = $&gainerr
echo nl_pct = $&nl
.endc
.end
