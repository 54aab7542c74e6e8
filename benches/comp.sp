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

.control
set num_threads=1
save v(vdd) v(inp) v(inn1) v(inn2) v(inn3) v(out1) v(out2) v(out3) i(vsup1)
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

* Kickback as the largest swing on the held level over five clock cycles
meas tran kmax max v(inn2) from=3u to=3.1u
meas tran kmin min v(inn2) from=3u to=3.1u
let kick_mv = (kmax - kmin) * 1e3
echo "kick_mv = $&kick_mv"
.endc
.end
