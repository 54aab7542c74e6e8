modramp read-out noise of buffer and preamp, referred to the cell

* ngspice devices are silent in transient and it has no periodic noise
* analysis, so the latch's own noise is not simulated here. The figures
* cover the read path, the buffer and the preamp in its tracking phase, plus
* the sampled kT/C of the cell and the bus, and their names say preamp.
*
* Bench resistors are noiseless (noisy=0). They set operating points only,
* and their noise would otherwise stand in for the sampled kT/C, which is
* added separately.

* bus level of a 0.5 V cell
.param level=0.45
.include "$ROOT/spice/mr_core.sp"

vdda vdda 0 {vdd}

* levels
vlevel level_src 0 {level} ac 1
vlo lo_src 0 0.2
vhi hi_src 0 0.8
vhigh high 0 {vdd}
vlow low 0 0

* read path: cell 1 on the bus, buffer, vbuf and the comparator as its load
rin0 level_src in0 1k noisy=0
rin1 level_src in1 1k noisy=0
rin2 level_src in2 1k noisy=0
rin3 level_src in3 1k noisy=0
rin4 level_src in4 1k noisy=0
rin5 level_src in5 1k noisy=0
rin6 level_src in6 1k noisy=0
rin7 level_src in7 1k noisy=0
rin8 level_src in8 1k noisy=0
rin9 level_src in9 1k noisy=0
rlo lo_src vref_lo 1k noisy=0
rhi hi_src vref_hi 1k noisy=0
r_wr low wr 1k noisy=0
r_pre low pre 1k noisy=0
r_pd low pd 1k noisy=0
r_rd0 low rd0 1k noisy=0
r_rd1 high rd1 1k noisy=0
r_rd2 low rd2 1k noisy=0
r_rd3 low rd3 1k noisy=0
r_rd4 low rd4 1k noisy=0
r_rd5 low rd5 1k noisy=0
r_rd6 low rd6 1k noisy=0
r_rd7 low rd7 1k noisy=0
r_rd8 low rd8 1k noisy=0
r_rd9 low rd9 1k noisy=0
r_rd10 low rd10 1k noisy=0
r_rd11 low rd11 1k noisy=0

* Every storage node holds the level through 1 GOhm, so it floats above about
* 150 Hz as in a read. Floating them outright leaves .noise without an
* operating point after its first run.
r_hold0 level_src xcore.xc0.s 1G noisy=0
r_hold1 level_src xcore.xc1.s 1G noisy=0
r_hold2 level_src xcore.xc2.s 1G noisy=0
r_hold3 level_src xcore.xc3.s 1G noisy=0
r_hold4 level_src xcore.xc4.s 1G noisy=0
r_hold5 level_src xcore.xc5.s 1G noisy=0
r_hold6 level_src xcore.xc6.s 1G noisy=0
r_hold7 level_src xcore.xc7.s 1G noisy=0
r_hold8 level_src xcore.xc8.s 1G noisy=0
r_hold9 level_src xcore.xc9.s 1G noisy=0
r_hold10 level_src xcore.xc10.s 1G noisy=0
r_hold11 level_src xcore.xc11.s 1G noisy=0

xbias pd ib_buf ib_comp ib_ramp vdda 0 mr_bias
vramp_bias ib_ramp vdda 0
xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 vref_lo vref_hi wr rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 pre pd ib_buf vbuf bus vdda 0 mr_core
xcvbuf vbuf 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
cw_vbuf vbuf 0 20f

* comparator load, clock held high (tracking), ramp at the same level
r_ramp level_src ramp 1k noisy=0
xcramp ramp 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
cw_ramp ramp 0 20f
r_clk high clk 1k noisy=0
xcomp ramp vbuf clk cmp ib_comp pd vdda 0 mr_comp
cw_cmp cmp 0 5f

* preamp alone, inputs from quiet sources on their own capacitors
vp_level p_src 0 {level} ac 1
rp_ramp p_src p_ramp 1k noisy=0
xcp_ramp p_ramp 0 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7 MF=1
vp_vbuf p_vbuf_src 0 {level}
rp_vbuf p_vbuf_src p_vbuf 1k noisy=0
xcp_vbuf p_vbuf 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
rp_clk high p_clk 1k noisy=0
xp_bias pd p_ib_buf p_ib_comp p_ib_ramp vdda 0 mr_bias
vp_buf_bias p_ib_buf vdda 0
vp_ramp_bias p_ib_ramp vdda 0
xpre p_ramp p_vbuf p_clk p_cmp p_ib_comp pd vdda 0 mr_comp
cw_p_cmp p_cmp 0 5f

* kT/C check, one res_high_po on a 1 pF capacitor
xr_check r_check 0 0 sky130_fd_pr__res_high_po W=1 L=24
c_check r_check 0 1p

.control
set num_threads=1
set numdgt=12

* Every analysis opens a new plot, so the figures are kept in the const plot
* and printed from there. scripts/noise.py refers them to the cell.
op
setplot const
let temp_c = @r_hold1[temp]
let check_farad = @c_check[capacitance]
print temp_c check_farad
* Flicker noise matters little: below 100 kHz the buffer gives 30 uV of its
* 204 uV at tt.
let f_low = 10
let f_high = 1e9
let f_wide = 1e10

* res_high_po must make noise, or the preamp's loads read quiet
noise v(r_check) vlevel dec 50 $&f_low 1e11
set result = $curplot
setplot const
let check_noise_v = {$result}.onoise_total
print check_noise_v

* buffer and read path, at vbuf, which follows the bus in unity gain
* At 20 points a decade the integral to 10 GHz read 30% high, so 50 are used.
noise v(vbuf) vlevel dec 50 $&f_low $&f_high
set result = $curplot
setplot const
let buf_noise_v = {$result}.onoise_total
noise v(vbuf) vlevel dec 50 $&f_low $&f_wide
set result = $curplot
setplot const
let buf_noise_wide_v = {$result}.onoise_total
print buf_noise_v buf_noise_wide_v

* preamp, integrated at its output, and its low-frequency gain
noise v(xpre.da, xpre.db) vp_level dec 50 $&f_low $&f_high
set result = $curplot
setplot const
let preamp_noise_v = {$result}.onoise_total
noise v(xpre.da, xpre.db) vp_level dec 50 $&f_low $&f_wide
set result = $curplot
setplot const
let preamp_noise_wide_v = {$result}.onoise_total
print preamp_noise_v preamp_noise_wide_v
save v(xpre.da) v(xpre.db)
ac dec 10 $&f_low 1e3
let gain = abs(v(xpre.da) - v(xpre.db))
let preamp_gain = gain[0]
print preamp_gain
.endc
.end
