modramp bias start-up from a supply ramp and from power-down

* supply ramp case, pd held low
vramp vramp 0 pwl(0 0 0.1u 0 1.1u {vdd})
vpd1 pd1_src 0 0
rpd1 pd1_src pd1 1k
x1 pd1 b1 c1 r1 vramp 0 mr_bias

* consumer diodes, each with its mirror gates as a capacitor
vs1b vramp s1b 0
xd1b b1 b1 s1b s1b sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg1b b1 vramp 1p
vs1c vramp s1c 0
xd1c c1 c1 s1c s1c sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg1c c1 vramp 1p
vs1r vramp s1r 0
xd1r r1 r1 s1r s1r sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg1r r1 vramp 1p

* power-down release case, pd falls at 2 us
vdd vdd 0 {vdd}
vbias vdd vdd2 0
vpd2 pd2_src 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rpd2 pd2_src pd2 1k
x2 pd2 b2 c2 r2 vdd2 0 mr_bias

vs2b vdd s2b 0
xd2b b2 b2 s2b s2b sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg2b b2 vdd 1p
vs2c vdd s2c 0
xd2c c2 c2 s2c s2c sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg2c c2 vdd 1p
vs2r vdd s2r 0
xd2r r2 r2 s2r s2r sky130_fd_pr__pfet_01v8 W=12.5 L=0.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
cg2r r2 vdd 1p

.control
set num_threads=1
save i(vs1b) i(vs1c) i(vs1r) i(vs2b) i(vs2c) i(vs2r) i(vbias)
tran 1n 4.5u

* Settling is the last time any output lies outside its band around the final
* value. An output that ends below 2 uA never started, so its case reads the
* full run length.
let tstop = 4.5e-6
let tsupply = 0.1e-6
let tpd = 2e-6
let band = 0.05
let fine = 5e-4
let t1 = tsupply
let t2 = tpd
let t2fine = tpd
foreach out vs1b vs1c vs1r
  meas tran final avg i($out) from=4.3u to=4.5u
  let current = i($out)
  let last = vecmax(time * (abs(current - final) gt band * abs(final)))
  if abs(final) < 2e-6
    let last = tstop
  end
  if last > t1
    let t1 = last
  end
end
foreach out vs2b vs2c vs2r
  meas tran final avg i($out) from=4.3u to=4.5u
  let current = i($out)
  let last = vecmax(time * (abs(current - final) gt band * abs(final)))
  let lastfine = vecmax(time * (abs(current - final) gt fine * abs(final)))
  if abs(final) < 2e-6
    let last = tstop
    let lastfine = tstop
  end
  if last > t2
    let t2 = last
  end
  if lastfine > t2fine
    let t2fine = lastfine
  end
end
let settle_supply = (t1 - tsupply) * 1e6
let settle_pd = (t2 - tpd) * 1e6
let settle_fine = (t2fine - tpd) * 1e6
meas tran ibias avg i(vs2r) from=4.3u to=4.5u
meas tran ipd avg i(vbias) from=1.5u to=1.9u
let ibias_ua = abs(ibias) * 1e6
let ipd_ua = abs(ipd) * 1e6
echo "settle_us = $&settle_supply"
echo "settle_us = $&settle_pd"
echo "pd_settle_us = $&settle_pd"
echo "pd_settle_fine_us = $&settle_fine"
echo "ibias_ua = $&ibias_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
