modramp power-down current with the clock running

.include "$ROOT/spice/mr_core.sp"
.include "$ROOT/spice/mr_top.sp"

vdda vdda 0 {vdd}
vccd vccd 0 {vddd}

* rails at mid-range, references at their own levels
vin in_src 0 0.5
rin0 in_src in0 1k
rin1 in_src in1 1k
rin2 in_src in2 1k
rin3 in_src in3 1k
rin4 in_src in4 1k
rin5 in_src in5 1k
rin6 in_src in6 1k
rin7 in_src in7 1k
rin8 in_src in8 1k
rin9 in_src in9 1k
vlo lo_src 0 0.2
rlo lo_src vref_lo 1k
vhi hi_src 0 0.8
rhi hi_src vref_hi 1k

* 50 MHz clock
vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk clk_src clk 200

* logic levels as the controller holds them in power-down
* The write switches track and the bus is precharged, so wr and pre are high.
vhigh high 0 pwl(0 0 100p {vddd})
vlow low 0 0
r_a_en low a_en 500
r_wr high wr 500
r_pre high pre 500
r_go low go 500
r_len low len 500
r_rd0 low rd0 500
r_rd1 low rd1 500
r_rd2 low rd2 500
r_rd3 low rd3 500
r_rd4 low rd4 500
r_rd5 low rd5 500
r_rd6 low rd6 500
r_rd7 low rd7 500
r_rd8 low rd8 500
r_rd9 low rd9 500
r_rd10 low rd10 500
r_rd11 low rd11 500

* trim at 0x80
r_t0 low t0 500
r_t1 low t1 500
r_t2 low t2 500
r_t3 low t3 500
r_t4 low t4 500
r_t5 low t5 500
r_t6 low t6 500
r_t7 high t7 500

* macro, cmp loaded by a controller input
xtop in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi clk a_en wr rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 pre go len t0 t1 t2 t3 t4 t5 t6 t7 cmp vdda 0 vccd 0 mr_top
cw_cmp_load cmp 0 5f

.control
set num_threads=1
save i(vdda) i(vccd) v(xtop.clk_latch)
tran 0.5n 5u 0 2n

* The window is 100 clock periods, so the clock's own charge averages out.
meas tran ivdda_early avg i(vdda) from=2u to=3u
meas tran ivdda avg i(vdda) from=3u to=5u
meas tran ivccd avg i(vccd) from=3u to=5u
let ipd_early_ua = -ivdda_early * 1e6
let ipd_vccd_ua = -ivccd * 1e6
let ipd = -ivdda * 1e6
echo "ipd_vccd_ua = $&ipd_vccd_ua"

* latch clock must stay low
meas tran clk_latch_max max v(xtop.clk_latch) from=3u to=5u
let clk_latch_max_mv = clk_latch_max * 1e3
echo "clk_latch_max_mv = $&clk_latch_max_mv"

* A current still moving by more than 10% (or 5 nA) from the microsecond
* before is not a power-down figure, so it is withheld.
let drift = abs(ipd - ipd_early_ua)
if drift lt max(0.1 * abs(ipd), 0.005)
  let ipd_ua = ipd
  echo "ipd_ua = $&ipd_ua"
else
  echo "ipd_ua withheld: supply current still settling ($&ipd_early_ua then $&ipd uA)"
end
.endc
.end
