* ==============================================================================
* dnl.sp
* CDAC DNL over all 255 transitions, endpoint LSB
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
vrst p_rst 0 pwl( 0n {vdd} 95n {vdd} 96n 0 145n 0 146n {vdd} 220n {vdd} 221n 0 445n 0 446n {vdd} 520n
+ {vdd} 521n 0 945n 0 946n {vdd} 1020n {vdd} 1021n 0 1445n 0 1446n {vdd} 1520n {vdd} 1521n 0 1945n 0
+ 1946n {vdd} 2020n {vdd} 2021n 0 2445n 0 2446n {vdd} 2520n {vdd} 2521n 0 2945n 0 2946n {vdd} 3020n
+ {vdd} 3021n 0 3445n 0 3446n {vdd} 3520n {vdd} 3521n 0 3945n 0 3946n {vdd} 4020n {vdd} 4021n 0 4445n
+ 0 4446n {vdd} 4520n {vdd} 4521n 0 4945n 0 4946n {vdd} 5020n {vdd} 5021n 0 5445n 0 5446n {vdd} 5520n
+ {vdd} 5521n 0 5945n 0 5946n {vdd} 6020n {vdd} 6021n 0 6445n 0 6446n {vdd} 6520n {vdd} 6521n 0 6945n
+ 0 6946n {vdd} 7020n {vdd} 7021n 0 7445n 0 7446n {vdd} 7520n {vdd} 7521n 0 7945n 0 7946n {vdd} 8020n
+ {vdd} 8021n 0 8220n 0 8221n {vdd})
vp_b7 p_b7 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 4220n 0 4221n {vdd})
vp_b6 p_b6 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 2220n 0 2221n {vdd} 4220n {vdd} 4221n 0
+ 6220n 0 6221n {vdd})
vp_b5 p_b5 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 1220n 0 1221n {vdd} 2220n {vdd} 2221n 0
+ 3220n 0 3221n {vdd} 4220n {vdd} 4221n 0 5220n 0 5221n {vdd} 6220n {vdd} 6221n 0 7220n 0 7221n {vdd})
vp_b4 p_b4 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 720n 0 721n {vdd} 1220n {vdd} 1221n 0
+ 1720n 0 1721n {vdd} 2220n {vdd} 2221n 0 2720n 0 2721n {vdd} 3220n {vdd} 3221n 0 3720n 0 3721n {vdd}
+ 4220n {vdd} 4221n 0 4720n 0 4721n {vdd} 5220n {vdd} 5221n 0 5720n 0 5721n {vdd} 6220n {vdd} 6221n 0
+ 6720n 0 6721n {vdd} 7220n {vdd} 7221n 0 7720n 0 7721n {vdd})
vp_b3 p_b3 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 420n 0 421n {vdd} 720n {vdd} 721n 0 920n 0
+ 921n {vdd} 1220n {vdd} 1221n 0 1420n 0 1421n {vdd} 1720n {vdd} 1721n 0 1920n 0 1921n {vdd} 2220n
+ {vdd} 2221n 0 2420n 0 2421n {vdd} 2720n {vdd} 2721n 0 2920n 0 2921n {vdd} 3220n {vdd} 3221n 0 3420n
+ 0 3421n {vdd} 3720n {vdd} 3721n 0 3920n 0 3921n {vdd} 4220n {vdd} 4221n 0 4420n 0 4421n {vdd} 4720n
+ {vdd} 4721n 0 4920n 0 4921n {vdd} 5220n {vdd} 5221n 0 5420n 0 5421n {vdd} 5720n {vdd} 5721n 0 5920n
+ 0 5921n {vdd} 6220n {vdd} 6221n 0 6420n 0 6421n {vdd} 6720n {vdd} 6721n 0 6920n 0 6921n {vdd} 7220n
+ {vdd} 7221n 0 7420n 0 7421n {vdd} 7720n {vdd} 7721n 0 7920n 0 7921n {vdd})
vp_b2 p_b2 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 320n 0 321n {vdd} 420n {vdd} 421n 0 620n 0
+ 621n {vdd} 720n {vdd} 721n 0 820n 0 821n {vdd} 920n {vdd} 921n 0 1120n 0 1121n {vdd} 1220n {vdd}
+ 1221n 0 1320n 0 1321n {vdd} 1420n {vdd} 1421n 0 1620n 0 1621n {vdd} 1720n {vdd} 1721n 0 1820n 0
+ 1821n {vdd} 1920n {vdd} 1921n 0 2120n 0 2121n {vdd} 2220n {vdd} 2221n 0 2320n 0 2321n {vdd} 2420n
+ {vdd} 2421n 0 2620n 0 2621n {vdd} 2720n {vdd} 2721n 0 2820n 0 2821n {vdd} 2920n {vdd} 2921n 0 3120n
+ 0 3121n {vdd} 3220n {vdd} 3221n 0 3320n 0 3321n {vdd} 3420n {vdd} 3421n 0 3620n 0 3621n {vdd} 3720n
+ {vdd} 3721n 0 3820n 0 3821n {vdd} 3920n {vdd} 3921n 0 4120n 0 4121n {vdd} 4220n {vdd} 4221n 0 4320n
+ 0 4321n {vdd} 4420n {vdd} 4421n 0 4620n 0 4621n {vdd} 4720n {vdd} 4721n 0 4820n 0 4821n {vdd} 4920n
+ {vdd} 4921n 0 5120n 0 5121n {vdd} 5220n {vdd} 5221n 0 5320n 0 5321n {vdd} 5420n {vdd} 5421n 0 5620n
+ 0 5621n {vdd} 5720n {vdd} 5721n 0 5820n 0 5821n {vdd} 5920n {vdd} 5921n 0 6120n 0 6121n {vdd} 6220n
+ {vdd} 6221n 0 6320n 0 6321n {vdd} 6420n {vdd} 6421n 0 6620n 0 6621n {vdd} 6720n {vdd} 6721n 0 6820n
+ 0 6821n {vdd} 6920n {vdd} 6921n 0 7120n 0 7121n {vdd} 7220n {vdd} 7221n 0 7320n 0 7321n {vdd} 7420n
+ {vdd} 7421n 0 7620n 0 7621n {vdd} 7720n {vdd} 7721n 0 7820n 0 7821n {vdd} 7920n {vdd} 7921n 0 8120n
+ 0 8121n {vdd})
vp_b1 p_b1 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 270n 0 271n {vdd} 320n {vdd} 321n 0 370n 0
+ 371n {vdd} 420n {vdd} 421n 0 570n 0 571n {vdd} 620n {vdd} 621n 0 670n 0 671n {vdd} 720n {vdd} 721n
+ 0 770n 0 771n {vdd} 820n {vdd} 821n 0 870n 0 871n {vdd} 920n {vdd} 921n 0 1070n 0 1071n {vdd} 1120n
+ {vdd} 1121n 0 1170n 0 1171n {vdd} 1220n {vdd} 1221n 0 1270n 0 1271n {vdd} 1320n {vdd} 1321n 0 1370n
+ 0 1371n {vdd} 1420n {vdd} 1421n 0 1570n 0 1571n {vdd} 1620n {vdd} 1621n 0 1670n 0 1671n {vdd} 1720n
+ {vdd} 1721n 0 1770n 0 1771n {vdd} 1820n {vdd} 1821n 0 1870n 0 1871n {vdd} 1920n {vdd} 1921n 0 2070n
+ 0 2071n {vdd} 2120n {vdd} 2121n 0 2170n 0 2171n {vdd} 2220n {vdd} 2221n 0 2270n 0 2271n {vdd} 2320n
+ {vdd} 2321n 0 2370n 0 2371n {vdd} 2420n {vdd} 2421n 0 2570n 0 2571n {vdd} 2620n {vdd} 2621n 0 2670n
+ 0 2671n {vdd} 2720n {vdd} 2721n 0 2770n 0 2771n {vdd} 2820n {vdd} 2821n 0 2870n 0 2871n {vdd} 2920n
+ {vdd} 2921n 0 3070n 0 3071n {vdd} 3120n {vdd} 3121n 0 3170n 0 3171n {vdd} 3220n {vdd} 3221n 0 3270n
+ 0 3271n {vdd} 3320n {vdd} 3321n 0 3370n 0 3371n {vdd} 3420n {vdd} 3421n 0 3570n 0 3571n {vdd} 3620n
+ {vdd} 3621n 0 3670n 0 3671n {vdd} 3720n {vdd} 3721n 0 3770n 0 3771n {vdd} 3820n {vdd} 3821n 0 3870n
+ 0 3871n {vdd} 3920n {vdd} 3921n 0 4070n 0 4071n {vdd} 4120n {vdd} 4121n 0 4170n 0 4171n {vdd} 4220n
+ {vdd} 4221n 0 4270n 0 4271n {vdd} 4320n {vdd} 4321n 0 4370n 0 4371n {vdd} 4420n {vdd} 4421n 0 4570n
+ 0 4571n {vdd} 4620n {vdd} 4621n 0 4670n 0 4671n {vdd} 4720n {vdd} 4721n 0 4770n 0 4771n {vdd} 4820n
+ {vdd} 4821n 0 4870n 0 4871n {vdd} 4920n {vdd} 4921n 0 5070n 0 5071n {vdd} 5120n {vdd} 5121n 0 5170n
+ 0 5171n {vdd} 5220n {vdd} 5221n 0 5270n 0 5271n {vdd} 5320n {vdd} 5321n 0 5370n 0 5371n {vdd} 5420n
+ {vdd} 5421n 0 5570n 0 5571n {vdd} 5620n {vdd} 5621n 0 5670n 0 5671n {vdd} 5720n {vdd} 5721n 0 5770n
+ 0 5771n {vdd} 5820n {vdd} 5821n 0 5870n 0 5871n {vdd} 5920n {vdd} 5921n 0 6070n 0 6071n {vdd} 6120n
+ {vdd} 6121n 0 6170n 0 6171n {vdd} 6220n {vdd} 6221n 0 6270n 0 6271n {vdd} 6320n {vdd} 6321n 0 6370n
+ 0 6371n {vdd} 6420n {vdd} 6421n 0 6570n 0 6571n {vdd} 6620n {vdd} 6621n 0 6670n 0 6671n {vdd} 6720n
+ {vdd} 6721n 0 6770n 0 6771n {vdd} 6820n {vdd} 6821n 0 6870n 0 6871n {vdd} 6920n {vdd} 6921n 0 7070n
+ 0 7071n {vdd} 7120n {vdd} 7121n 0 7170n 0 7171n {vdd} 7220n {vdd} 7221n 0 7270n 0 7271n {vdd} 7320n
+ {vdd} 7321n 0 7370n 0 7371n {vdd} 7420n {vdd} 7421n 0 7570n 0 7571n {vdd} 7620n {vdd} 7621n 0 7670n
+ 0 7671n {vdd} 7720n {vdd} 7721n 0 7770n 0 7771n {vdd} 7820n {vdd} 7821n 0 7870n 0 7871n {vdd} 7920n
+ {vdd} 7921n 0 8070n 0 8071n {vdd} 8120n {vdd} 8121n 0 8170n 0 8171n {vdd})
vp_b0 p_b0 0 pwl( 0n 0 120n 0 121n {vdd} 145n {vdd} 146n 0 245n 0 246n {vdd} 270n {vdd} 271n 0 295n 0
+ 296n {vdd} 320n {vdd} 321n 0 345n 0 346n {vdd} 370n {vdd} 371n 0 395n 0 396n {vdd} 420n {vdd} 421n
+ 0 545n 0 546n {vdd} 570n {vdd} 571n 0 595n 0 596n {vdd} 620n {vdd} 621n 0 645n 0 646n {vdd} 670n
+ {vdd} 671n 0 695n 0 696n {vdd} 720n {vdd} 721n 0 745n 0 746n {vdd} 770n {vdd} 771n 0 795n 0 796n
+ {vdd} 820n {vdd} 821n 0 845n 0 846n {vdd} 870n {vdd} 871n 0 895n 0 896n {vdd} 920n {vdd} 921n 0
+ 1045n 0 1046n {vdd} 1070n {vdd} 1071n 0 1095n 0 1096n {vdd} 1120n {vdd} 1121n 0 1145n 0 1146n {vdd}
+ 1170n {vdd} 1171n 0 1195n 0 1196n {vdd} 1220n {vdd} 1221n 0 1245n 0 1246n {vdd} 1270n {vdd} 1271n 0
+ 1295n 0 1296n {vdd} 1320n {vdd} 1321n 0 1345n 0 1346n {vdd} 1370n {vdd} 1371n 0 1395n 0 1396n {vdd}
+ 1420n {vdd} 1421n 0 1545n 0 1546n {vdd} 1570n {vdd} 1571n 0 1595n 0 1596n {vdd} 1620n {vdd} 1621n 0
+ 1645n 0 1646n {vdd} 1670n {vdd} 1671n 0 1695n 0 1696n {vdd} 1720n {vdd} 1721n 0 1745n 0 1746n {vdd}
+ 1770n {vdd} 1771n 0 1795n 0 1796n {vdd} 1820n {vdd} 1821n 0 1845n 0 1846n {vdd} 1870n {vdd} 1871n 0
+ 1895n 0 1896n {vdd} 1920n {vdd} 1921n 0 2045n 0 2046n {vdd} 2070n {vdd} 2071n 0 2095n 0 2096n {vdd}
+ 2120n {vdd} 2121n 0 2145n 0 2146n {vdd} 2170n {vdd} 2171n 0 2195n 0 2196n {vdd} 2220n {vdd} 2221n 0
+ 2245n 0 2246n {vdd} 2270n {vdd} 2271n 0 2295n 0 2296n {vdd} 2320n {vdd} 2321n 0 2345n 0 2346n {vdd}
+ 2370n {vdd} 2371n 0 2395n 0 2396n {vdd} 2420n {vdd} 2421n 0 2545n 0 2546n {vdd} 2570n {vdd} 2571n 0
+ 2595n 0 2596n {vdd} 2620n {vdd} 2621n 0 2645n 0 2646n {vdd} 2670n {vdd} 2671n 0 2695n 0 2696n {vdd}
+ 2720n {vdd} 2721n 0 2745n 0 2746n {vdd} 2770n {vdd} 2771n 0 2795n 0 2796n {vdd} 2820n {vdd} 2821n 0
+ 2845n 0 2846n {vdd} 2870n {vdd} 2871n 0 2895n 0 2896n {vdd} 2920n {vdd} 2921n 0 3045n 0 3046n {vdd}
+ 3070n {vdd} 3071n 0 3095n 0 3096n {vdd} 3120n {vdd} 3121n 0 3145n 0 3146n {vdd} 3170n {vdd} 3171n 0
+ 3195n 0 3196n {vdd} 3220n {vdd} 3221n 0 3245n 0 3246n {vdd} 3270n {vdd} 3271n 0 3295n 0 3296n {vdd}
+ 3320n {vdd} 3321n 0 3345n 0 3346n {vdd} 3370n {vdd} 3371n 0 3395n 0 3396n {vdd} 3420n {vdd} 3421n 0
+ 3545n 0 3546n {vdd} 3570n {vdd} 3571n 0 3595n 0 3596n {vdd} 3620n {vdd} 3621n 0 3645n 0 3646n {vdd}
+ 3670n {vdd} 3671n 0 3695n 0 3696n {vdd} 3720n {vdd} 3721n 0 3745n 0 3746n {vdd} 3770n {vdd} 3771n 0
+ 3795n 0 3796n {vdd} 3820n {vdd} 3821n 0 3845n 0 3846n {vdd} 3870n {vdd} 3871n 0 3895n 0 3896n {vdd}
+ 3920n {vdd} 3921n 0 4045n 0 4046n {vdd} 4070n {vdd} 4071n 0 4095n 0 4096n {vdd} 4120n {vdd} 4121n 0
+ 4145n 0 4146n {vdd} 4170n {vdd} 4171n 0 4195n 0 4196n {vdd} 4220n {vdd} 4221n 0 4245n 0 4246n {vdd}
+ 4270n {vdd} 4271n 0 4295n 0 4296n {vdd} 4320n {vdd} 4321n 0 4345n 0 4346n {vdd} 4370n {vdd} 4371n 0
+ 4395n 0 4396n {vdd} 4420n {vdd} 4421n 0 4545n 0 4546n {vdd} 4570n {vdd} 4571n 0 4595n 0 4596n {vdd}
+ 4620n {vdd} 4621n 0 4645n 0 4646n {vdd} 4670n {vdd} 4671n 0 4695n 0 4696n {vdd} 4720n {vdd} 4721n 0
+ 4745n 0 4746n {vdd} 4770n {vdd} 4771n 0 4795n 0 4796n {vdd} 4820n {vdd} 4821n 0 4845n 0 4846n {vdd}
+ 4870n {vdd} 4871n 0 4895n 0 4896n {vdd} 4920n {vdd} 4921n 0 5045n 0 5046n {vdd} 5070n {vdd} 5071n 0
+ 5095n 0 5096n {vdd} 5120n {vdd} 5121n 0 5145n 0 5146n {vdd} 5170n {vdd} 5171n 0 5195n 0 5196n {vdd}
+ 5220n {vdd} 5221n 0 5245n 0 5246n {vdd} 5270n {vdd} 5271n 0 5295n 0 5296n {vdd} 5320n {vdd} 5321n 0
+ 5345n 0 5346n {vdd} 5370n {vdd} 5371n 0 5395n 0 5396n {vdd} 5420n {vdd} 5421n 0 5545n 0 5546n {vdd}
+ 5570n {vdd} 5571n 0 5595n 0 5596n {vdd} 5620n {vdd} 5621n 0 5645n 0 5646n {vdd} 5670n {vdd} 5671n 0
+ 5695n 0 5696n {vdd} 5720n {vdd} 5721n 0 5745n 0 5746n {vdd} 5770n {vdd} 5771n 0 5795n 0 5796n {vdd}
+ 5820n {vdd} 5821n 0 5845n 0 5846n {vdd} 5870n {vdd} 5871n 0 5895n 0 5896n {vdd} 5920n {vdd} 5921n 0
+ 6045n 0 6046n {vdd} 6070n {vdd} 6071n 0 6095n 0 6096n {vdd} 6120n {vdd} 6121n 0 6145n 0 6146n {vdd}
+ 6170n {vdd} 6171n 0 6195n 0 6196n {vdd} 6220n {vdd} 6221n 0 6245n 0 6246n {vdd} 6270n {vdd} 6271n 0
+ 6295n 0 6296n {vdd} 6320n {vdd} 6321n 0 6345n 0 6346n {vdd} 6370n {vdd} 6371n 0 6395n 0 6396n {vdd}
+ 6420n {vdd} 6421n 0 6545n 0 6546n {vdd} 6570n {vdd} 6571n 0 6595n 0 6596n {vdd} 6620n {vdd} 6621n 0
+ 6645n 0 6646n {vdd} 6670n {vdd} 6671n 0 6695n 0 6696n {vdd} 6720n {vdd} 6721n 0 6745n 0 6746n {vdd}
+ 6770n {vdd} 6771n 0 6795n 0 6796n {vdd} 6820n {vdd} 6821n 0 6845n 0 6846n {vdd} 6870n {vdd} 6871n 0
+ 6895n 0 6896n {vdd} 6920n {vdd} 6921n 0 7045n 0 7046n {vdd} 7070n {vdd} 7071n 0 7095n 0 7096n {vdd}
+ 7120n {vdd} 7121n 0 7145n 0 7146n {vdd} 7170n {vdd} 7171n 0 7195n 0 7196n {vdd} 7220n {vdd} 7221n 0
+ 7245n 0 7246n {vdd} 7270n {vdd} 7271n 0 7295n 0 7296n {vdd} 7320n {vdd} 7321n 0 7345n 0 7346n {vdd}
+ 7370n {vdd} 7371n 0 7395n 0 7396n {vdd} 7420n {vdd} 7421n 0 7545n 0 7546n {vdd} 7570n {vdd} 7571n 0
+ 7595n 0 7596n {vdd} 7620n {vdd} 7621n 0 7645n 0 7646n {vdd} 7670n {vdd} 7671n 0 7695n 0 7696n {vdd}
+ 7720n {vdd} 7721n 0 7745n 0 7746n {vdd} 7770n {vdd} 7771n 0 7795n 0 7796n {vdd} 7820n {vdd} 7821n 0
+ 7845n 0 7846n {vdd} 7870n {vdd} 7871n 0 7895n 0 7896n {vdd} 7920n {vdd} 7921n 0 8045n 0 8046n {vdd}
+ 8070n {vdd} 8071n 0 8095n 0 8096n {vdd} 8120n {vdd} 8121n 0 8145n 0 8146n {vdd} 8170n {vdd} 8171n 0
+ 8195n 0 8196n {vdd})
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
* waveforms for tools/quarc_meas.py dnl (dnl.dat)
* steps up to 0.5 ns: X is read settled (design notes, section 13.8)
.tran 0.1n 8230n 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
run
wrdata dnl.dat v(xq.x) v(rst_top) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
.endc
.end
