* ==============================================================================
* topsw_cap.sp
* Capacitance on tp of the drawn top-plate resets
* ==============================================================================
* method and figures (design notes, section 12.15)
* supply, mid-scale, rst low (switches off)
vdda vdda 0    {vdd}
vcms vcms 0    {vcm}
rcmy vcms vcmy 1k
rcmx vcms vcmx 1k
vrst rst  0    0
* each tp through 1 kOhm from a DC bias with 1 V AC
vty tys 0 dc {vcm} ac 1
rty tys ty 1k
vtx txs 0 dc {vcm} ac 1
rtx txs tx 1k
* Keep the DUT markers and bare cell names: tests/test_topsw_cap.py
* replaces the lines between them.
* DUT
xsy ty vcmy rst vdda 0 topsw
xsx tx vcmx rst vdda 0 topsw_w3
* END DUT
.control
set num_threads=1
* three points: VCM (ac1), the ranges' low ends (ac2), high ends (ac3)
ac lin 1 10meg 10meg
alter vty dc = -0.04
alter vtx dc = 0.03
ac lin 1 10meg 10meg
alter vty dc = 1.17
alter vtx dc = 1.17
ac lin 1 10meg 10meg
* C = Im(i/v)/(2 pi f) with i = (v(source) - v(tp))/1 kOhm, in fF
let k = 1e15/(2*pi*10e6*1k)
let cy0 = imag((ac1.v(tys)-ac1.v(ty))/ac1.v(ty))*k
let cx0 = imag((ac1.v(txs)-ac1.v(tx))/ac1.v(tx))*k
let cyl = imag((ac2.v(tys)-ac2.v(ty))/ac2.v(ty))*k
let cxl = imag((ac2.v(txs)-ac2.v(tx))/ac2.v(tx))*k
let cyh = imag((ac3.v(tys)-ac3.v(ty))/ac3.v(ty))*k
let cxh = imag((ac3.v(txs)-ac3.v(tx))/ac3.v(tx))*k
* extremes over the three points
let cymin = cy0
if cyl < cymin
  let cymin = cyl
end
if cyh < cymin
  let cymin = cyh
end
let cymax = cy0
if cyl > cymax
  let cymax = cyl
end
if cyh > cymax
  let cymax = cyh
end
let cxmin = cx0
if cxl < cxmin
  let cxmin = cxl
end
if cxh < cxmin
  let cxmin = cxh
end
let cxmax = cx0
if cxl > cxmax
  let cxmax = cxl
end
if cxh > cxmax
  let cxmax = cxh
end
* Print no figure for a capacitance that is not positive.
if cymin > 0
  let py = cymax/34.4
  echo "ctp_y_ff = $&cy0"
  echo "ctp_y_min_ff = $&cymin"
  echo "ctp_y_max_ff = $&cymax"
  echo "py_c0 = $&py"
else
  echo "error: a capacitance on Y's tp is not positive ($&cymin fF)"
end
if cxmin > 0
  echo "ctp_x_ff = $&cx0"
  echo "ctp_x_max_ff = $&cxmax"
else
  echo "error: a capacitance on X's tp is not positive ($&cxmin fF)"
end
.endc
.end
