* ==============================================================================
* levels.sp
* X levels at the carries and 16k+7 to 16k+8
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
+ 1970n {vdd} 1971n 0 2020n 0 2021n {vdd} 2095n {vdd} 2096n 0 2145n 0 2146n {vdd} 2220n {vdd} 2221n 0
+ 2270n 0 2271n {vdd} 2345n {vdd} 2346n 0 2395n 0 2396n {vdd} 2470n {vdd} 2471n 0 2520n 0 2521n {vdd}
+ 2595n {vdd} 2596n 0 2645n 0 2646n {vdd} 2720n {vdd} 2721n 0 2770n 0 2771n {vdd} 2845n {vdd} 2846n 0
+ 2895n 0 2896n {vdd} 2970n {vdd} 2971n 0 3020n 0 3021n {vdd} 3095n {vdd} 3096n 0 3145n 0 3146n {vdd}
+ 3220n {vdd} 3221n 0 3270n 0 3271n {vdd} 3345n {vdd} 3346n 0 3395n 0 3396n {vdd} 3470n {vdd} 3471n 0
+ 3520n 0 3521n {vdd} 3595n {vdd} 3596n 0 3645n 0 3646n {vdd} 3720n {vdd} 3721n 0 3770n 0 3771n {vdd}
+ 3845n {vdd} 3846n 0 3895n 0 3896n {vdd} 3970n {vdd} 3971n 0 4020n 0 4021n {vdd})
vp_b7 p_b7 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 1120n 0 1121n {vdd} 2020n {vdd} 2021n 0
+ 3020n 0 3021n {vdd})
vp_b6 p_b6 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 620n 0 621n {vdd} 1120n {vdd} 1121n 0
+ 1620n 0 1621n {vdd} 2020n {vdd} 2021n 0 2520n 0 2521n {vdd} 3020n {vdd} 3021n 0 3520n 0 3521n {vdd})
vp_b5 p_b5 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 370n 0 371n {vdd} 620n {vdd} 621n 0 870n 0
+ 871n {vdd} 1120n {vdd} 1121n 0 1370n 0 1371n {vdd} 1620n {vdd} 1621n 0 1870n 0 1871n {vdd} 2020n
+ {vdd} 2021n 0 2270n 0 2271n {vdd} 2520n {vdd} 2521n 0 2770n 0 2771n {vdd} 3020n {vdd} 3021n 0 3270n
+ 0 3271n {vdd} 3520n {vdd} 3521n 0 3770n 0 3771n {vdd})
vp_b4 p_b4 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 245n 0 246n {vdd} 370n {vdd} 371n 0 495n 0
+ 496n {vdd} 620n {vdd} 621n 0 745n 0 746n {vdd} 870n {vdd} 871n 0 995n 0 996n {vdd} 1120n {vdd}
+ 1121n 0 1245n 0 1246n {vdd} 1370n {vdd} 1371n 0 1495n 0 1496n {vdd} 1620n {vdd} 1621n 0 1745n 0
+ 1746n {vdd} 1870n {vdd} 1871n 0 1995n 0 1996n {vdd} 2020n {vdd} 2021n 0 2145n 0 2146n {vdd} 2270n
+ {vdd} 2271n 0 2395n 0 2396n {vdd} 2520n {vdd} 2521n 0 2645n 0 2646n {vdd} 2770n {vdd} 2771n 0 2895n
+ 0 2896n {vdd} 3020n {vdd} 3021n 0 3145n 0 3146n {vdd} 3270n {vdd} 3271n 0 3395n 0 3396n {vdd} 3520n
+ {vdd} 3521n 0 3645n 0 3646n {vdd} 3770n {vdd} 3771n 0 3895n 0 3896n {vdd})
vp_b3 p_b3 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0 2120n
+ 0 2121n {vdd} 2145n {vdd} 2146n 0 2245n 0 2246n {vdd} 2270n {vdd} 2271n 0 2370n 0 2371n {vdd} 2395n
+ {vdd} 2396n 0 2495n 0 2496n {vdd} 2520n {vdd} 2521n 0 2620n 0 2621n {vdd} 2645n {vdd} 2646n 0 2745n
+ 0 2746n {vdd} 2770n {vdd} 2771n 0 2870n 0 2871n {vdd} 2895n {vdd} 2896n 0 2995n 0 2996n {vdd} 3020n
+ {vdd} 3021n 0 3120n 0 3121n {vdd} 3145n {vdd} 3146n 0 3245n 0 3246n {vdd} 3270n {vdd} 3271n 0 3370n
+ 0 3371n {vdd} 3395n {vdd} 3396n 0 3495n 0 3496n {vdd} 3520n {vdd} 3521n 0 3620n 0 3621n {vdd} 3645n
+ {vdd} 3646n 0 3745n 0 3746n {vdd} 3770n {vdd} 3771n 0 3870n 0 3871n {vdd} 3895n {vdd} 3896n 0 3995n
+ 0 3996n {vdd})
vp_b2 p_b2 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0 2020n
+ 0 2021n {vdd} 2120n {vdd} 2121n 0 2145n 0 2146n {vdd} 2245n {vdd} 2246n 0 2270n 0 2271n {vdd} 2370n
+ {vdd} 2371n 0 2395n 0 2396n {vdd} 2495n {vdd} 2496n 0 2520n 0 2521n {vdd} 2620n {vdd} 2621n 0 2645n
+ 0 2646n {vdd} 2745n {vdd} 2746n 0 2770n 0 2771n {vdd} 2870n {vdd} 2871n 0 2895n 0 2896n {vdd} 2995n
+ {vdd} 2996n 0 3020n 0 3021n {vdd} 3120n {vdd} 3121n 0 3145n 0 3146n {vdd} 3245n {vdd} 3246n 0 3270n
+ 0 3271n {vdd} 3370n {vdd} 3371n 0 3395n 0 3396n {vdd} 3495n {vdd} 3496n 0 3520n 0 3521n {vdd} 3620n
+ {vdd} 3621n 0 3645n 0 3646n {vdd} 3745n {vdd} 3746n 0 3770n 0 3771n {vdd} 3870n {vdd} 3871n 0 3895n
+ 0 3896n {vdd} 3995n {vdd} 3996n 0)
vp_b1 p_b1 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0 2020n
+ 0 2021n {vdd} 2120n {vdd} 2121n 0 2145n 0 2146n {vdd} 2245n {vdd} 2246n 0 2270n 0 2271n {vdd} 2370n
+ {vdd} 2371n 0 2395n 0 2396n {vdd} 2495n {vdd} 2496n 0 2520n 0 2521n {vdd} 2620n {vdd} 2621n 0 2645n
+ 0 2646n {vdd} 2745n {vdd} 2746n 0 2770n 0 2771n {vdd} 2870n {vdd} 2871n 0 2895n 0 2896n {vdd} 2995n
+ {vdd} 2996n 0 3020n 0 3021n {vdd} 3120n {vdd} 3121n 0 3145n 0 3146n {vdd} 3245n {vdd} 3246n 0 3270n
+ 0 3271n {vdd} 3370n {vdd} 3371n 0 3395n 0 3396n {vdd} 3495n {vdd} 3496n 0 3520n 0 3521n {vdd} 3620n
+ {vdd} 3621n 0 3645n 0 3646n {vdd} 3745n {vdd} 3746n 0 3770n 0 3771n {vdd} 3870n {vdd} 3871n 0 3895n
+ 0 3896n {vdd} 3995n {vdd} 3996n 0)
vp_b0 p_b0 0 pwl( 0n 0 120n 0 121n {vdd} 245n {vdd} 246n 0 270n 0 271n {vdd} 370n {vdd} 371n 0 395n 0
+ 396n {vdd} 495n {vdd} 496n 0 520n 0 521n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 745n {vdd} 746n
+ 0 770n 0 771n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 995n {vdd} 996n 0 1020n 0 1021n {vdd} 1120n
+ {vdd} 1121n 0 1145n 0 1146n {vdd} 1245n {vdd} 1246n 0 1270n 0 1271n {vdd} 1370n {vdd} 1371n 0 1395n
+ 0 1396n {vdd} 1495n {vdd} 1496n 0 1520n 0 1521n {vdd} 1620n {vdd} 1621n 0 1645n 0 1646n {vdd} 1745n
+ {vdd} 1746n 0 1770n 0 1771n {vdd} 1870n {vdd} 1871n 0 1895n 0 1896n {vdd} 1995n {vdd} 1996n 0 2020n
+ 0 2021n {vdd} 2120n {vdd} 2121n 0 2145n 0 2146n {vdd} 2245n {vdd} 2246n 0 2270n 0 2271n {vdd} 2370n
+ {vdd} 2371n 0 2395n 0 2396n {vdd} 2495n {vdd} 2496n 0 2520n 0 2521n {vdd} 2620n {vdd} 2621n 0 2645n
+ 0 2646n {vdd} 2745n {vdd} 2746n 0 2770n 0 2771n {vdd} 2870n {vdd} 2871n 0 2895n 0 2896n {vdd} 2995n
+ {vdd} 2996n 0 3020n 0 3021n {vdd} 3120n {vdd} 3121n 0 3145n 0 3146n {vdd} 3245n {vdd} 3246n 0 3270n
+ 0 3271n {vdd} 3370n {vdd} 3371n 0 3395n 0 3396n {vdd} 3495n {vdd} 3496n 0 3520n 0 3521n {vdd} 3620n
+ {vdd} 3621n 0 3645n 0 3646n {vdd} 3745n {vdd} 3746n 0 3770n 0 3771n {vdd} 3870n {vdd} 3871n 0 3895n
+ 0 3896n {vdd} 3995n {vdd} 3996n 0)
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
* waveforms for benches/model/run.py (levels.dat)
* steps up to 0.5 ns: X is read settled (design notes, section 13.8)
.tran 0.1n 4030n 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
run
wrdata levels.dat v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
