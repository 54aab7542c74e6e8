modramp comparator offset, delay and current at three buffer levels

vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* bias, one of its three equal outputs to each comparator
xbias pd ib1 ib2 ib3 vdd 0 mr_bias

* clock, falling edges at 10.05 ns + k x 20 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)

* ramp, 97 V/ms from 0.12 V at 1 us, into the ramp capacitor
vramp ramp_src 0 pwl(0 0.12 1u 0.12 7.6u 0.7602)
rramp ramp_src inp 1k
cramp inp 0 4p

* buffer levels, each held on the 2 pF of vbuf
vinn1 inn1_src 0 0.2
rinn1 inn1_src inn1 1k
cinn1 inn1 0 2p
vinn2 inn2_src 0 0.45
rinn2 inn2_src inn2 1k
cinn2 inn2 0 2p
vinn3 inn3_src 0 0.7
rinn3 inn3_src inn3 1k
cinn3 inn3 0 2p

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
cramp2 inp2 0 4p
rclk4 clk_src clk4 1k
x4 inp2 inn1 clk4 out4 ib4 pd vstep 0 mr_comp
cout4 out4 0 5f
rclk5 clk_src clk5 1k
x5 inp2 inn3 clk5 out5 ib5 pd vstep 0 mr_comp
cout5 out5 0 5f

.control
set num_threads=1
save v(vdd) v(inp) v(inn1) v(inn2) v(inn3) v(out1) v(out2) v(out3) i(vsup1)
save v(x1.da) v(x1.db) v(x3.da) v(x3.db) v(x4.da) v(x4.db) v(x5.da) v(x5.db)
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
.endc
.end
