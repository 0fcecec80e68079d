topsw_cap: capacitance on tp of the drawn top-plate resets, switch off
* The Y reset (cell topsw, w = 0.42) and the X reset (cell topsw_w3, w = 3)
* as drawn and extracted, rst low (switch off), each with its VCM terminal
* fed through the bench's 1 kOhm. Each tp is driven through 1 kOhm by a
* source at a DC bias with a 1 V AC part; at 10 MHz the small-signal current
* into tp over tp's voltage is j*2*pi*f*C, so C = Im(i/v(tp))/(2*pi*f).
* The other terminals are DC sources, so C is everything from tp to a fixed
* node: the drain junctions, gate overlaps and wiring of the cell, the part
* of pY (and of pX) that the reset brings.
* Biases: VCM (where tp is reset), and the ends of each top plate's range
* (Y -0.04 ... 1.17 V, X 0.03 ... 1.17 V: QUARC architecture, section 2).
* Prints:
*   ctp_y_ff, ctp_x_ff          C on tp at VCM, fF
*   ctp_y_min_ff, ctp_y_max_ff  C on Y's tp over Y's range, fF
*   ctp_x_max_ff                largest C on X's tp over X's range, fF
*   py_c0                       ctp_y_max_ff in units of C0 = 34.4 fF
* A capacitance that is not positive voids the run (no figure printed for it).
vdda vdda 0 {vdd}
vcms vcms 0 {vcm}
rcmy vcms vcmy 1k
rcmx vcms vcmx 1k
vrst rst 0 0
vty tys 0 dc {vcm} ac 1
rty tys ty 1k
vtx txs 0 dc {vcm} ac 1
rtx txs tx 1k
* DUT
xsy ty vcmy rst vdda 0 topsw
xsx tx vcmx rst vdda 0 topsw_w3
* END DUT
.control
set num_threads=1
* three small-signal points: at VCM (plot ac1), at the low ends of the
* ranges (ac2) and at the high ends (ac3)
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
