mr_cell track time after a read, 0.8 V input

vdda vdda 0 {vdd}

* input through its source impedance, bus at mid-range
vin src 0 0.8
rin src in 1k
vbus bus_src 0 0.45
rbus bus_src bus 1k

* wr rises at 10 ns, read switch open
vwr wr_src 0 pwl(0 0 10n 0 10.1n {vdd})
rwr wr_src wr 200
vwrb wrb_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rwrb wrb_src wr_b 200
vrd rd_src 0 0
rrd rd_src rd 1k
vrdb rdb_src 0 {vdd}
rrdb rdb_src rd_b 1k

* the storage node starts 100 mV low, as after a ref_hi read
x1 in bus wr wr_b rd rd_b vdda 0 mr_cell
.ic v(x1.s)=0.70

.control
set num_threads=1
save v(x1.s)
tran 0.5n 1.2u uic

* time to 1/4 LSB, and what is still missing after T_TRACK (500 ns)
meas tran t_quarter when v(x1.s)=0.79941 rise=1
let track_ns = (t_quarter - 10n) * 1e9
echo "track_ns = $&track_ns"
meas tran v_track find v(x1.s) at=510n
let miss_lsb = (0.8 - v_track) / (0.6 / 256)
echo "miss_lsb = $&miss_lsb"
.endc
.end
