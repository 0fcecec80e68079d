* ==============================================================================
* carries.sp
* CDAC DNL at the fifteen major carries, endpoint LSB
* ==============================================================================
* Written by tools/gen_benches.py; edit the generator, not this deck
.include blocks/comparator.sp
.include blocks/quarc.sp

* --- supplies and sources -----------------------------------------------------
vdda  vdda  0    {vdd}
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50 $ the reference's source resistance
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k $ the mid-scale source's resistance
vins  vins  0    {vcm}
rin   vins  vin  1k $ the input source's resistance (the sampler stays off)
vclks clks  0    0
rclk  clks  clk  50 $ clock held low: the latch rests, the preamplifier loads X

* --- register stand-ins -------------------------------------------------------
* a window: top plates reset 75ns on its first code, then a code every 25ns
vsamp p_samp 0 0
vdrv p_drv 0 pwl(0 0 5n 0 6n {vdd})
vrst p_rst 0 pwl( 0n {vdd} 95n {vdd} 96n 0 145n 0 146n {vdd} 220n {vdd} 221n 0 270n 0 271n {vdd} 345n
+ {vdd} 346n 0 395n 0 396n {vdd} 470n {vdd} 471n 0 520n 0 521n {vdd} 595n {vdd} 596n 0 645n 0 646n
+ {vdd} 720n {vdd} 721n 0 770n 0 771n {vdd} 845n {vdd} 846n 0 895n 0 896n {vdd} 970n {vdd} 971n 0
+ 1020n 0 1021n {vdd} 1095n {vdd} 1096n 0 1145n 0 1146n {vdd} 1220n {vdd} 1221n 0 1270n 0 1271n {vdd}
+ 1345n {vdd} 1346n 0 1395n 0 1396n {vdd} 1470n {vdd} 1471n 0 1520n 0 1521n {vdd} 1595n {vdd} 1596n 0
+ 1645n 0 1646n {vdd} 1720n {vdd} 1721n 0 1770n 0 1771n {vdd} 1845n {vdd} 1846n 0 1895n 0 1896n {vdd}
+ 1970n {vdd} 1971n 0 2020n 0 2021n {vdd})
vp_b7 p_b7 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 1120n 0 1121n {vdd})
vp_b6 p_b6 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 620n 0 621n {vdd} 1120n {vdd} 1121n 0
+ 1620n 0 1621n {vdd})
vp_b5 p_b5 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 370n 0 371n {vdd} 620n {vdd} 621n 0 870n 0
+ 871n {vdd} 1120n {vdd} 1121n 0 1370n 0 1371n {vdd} 1620n {vdd} 1621n 0 1870n 0 1871n {vdd})
vp_b4 p_b4 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 245n 0 246n {vdd} 370n {vdd} 371n 0 495n 0
+ 496n {vdd} 620n {vdd} 621n 0 745n 0 746n {vdd} 870n {vdd} 871n 0 995n 0 996n {vdd} 1120n {vdd}
+ 1121n 0 1245n 0 1246n {vdd} 1370n {vdd} 1371n 0 1495n 0 1496n {vdd} 1620n {vdd} 1621n 0 1745n 0
+ 1746n {vdd} 1870n {vdd} 1871n 0 1995n 0 1996n {vdd})
vp_b3 p_b3 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0)
vp_b2 p_b2 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0)
vp_b1 p_b1 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0)
vp_b0 p_b0 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0)
* the register's output stage, the kit's buf_2 on VDDD
xbuf_samp p_samp 0 0 vddd vddd samp sky130_fd_sc_hd__buf_2
xbuf_drv p_drv 0 0 vddd vddd drv_en sky130_fd_sc_hd__buf_2
xbuf_rst p_rst 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbuf_b7 p_b7 0 0 vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 p_b6 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 p_b5 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 p_b4 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 p_b3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 p_b2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 p_b1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 p_b0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2

* --- macro --------------------------------------------------------------------
* one reset signal for both top plates: no sampling happens here
xq vin vref vcm clk vdda samp rst_top rst_top drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc

* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py carries (carries.dat)
* steps up to 0.5 ns: X is read settled (design notes, section 13.8)
.tran 0.1n 2030n 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
run
wrdata carries.dat v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
