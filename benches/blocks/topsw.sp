* ==============================================================================
* topsw.sp
* topsw_blk: top-plate resets, on-resistance, off current, leakage
* ==============================================================================
* supply, mid-scale and top-plate sources, 1 kOhm each
vdda vdda 0    {vdd}
vcms vcms 0    {vcm}
rcmy vcms vcmy 1k
rcmx vcms vcmx 1k
vrst rst  0    {vdd}
vty  tys  0    {vcm}
rty  tys  ty   1k
vtx  txs  0    {vcm}
rtx  txs  tx   1k
* topsw by the deck folder's path: no cell of its own, and the drawn core's
* extraction does not define it
.include ../../blocks/topsw.sp
* the Y reset and the X reset of cdac_core
xsy ty vcmy rst vdda 0 topsw w=0.42
xsx tx vcmx rst vdda 0 topsw w=3
.control
set num_threads=1
set wr_singlescale
* on: over the top plates' range
dc vty 0.03 1.17 0.57 vtx 0.03 1.17 0.57
let ry = abs((v(ty)-v(vcmy))/((v(tys)-v(ty))/1k))/1000
let rx = abs((v(tx)-v(vcmx))/((v(txs)-v(tx))/1k))/1000
let ron_y = vecmax(ry)
let ron_x = vecmax(rx)
echo "ron_y_kohm = $&ron_y"
echo "ron_x_kohm = $&ron_x"
* off: rst low, 0.6 V across each way
alter vrst dc = 0
dc vty 0 1.2 1.2 vtx 0 1.2 1.2
let iy = abs((v(tys)-v(ty))/1k)
let ix = abs((v(txs)-v(tx))/1k)
let ioffy = vecmax(iy)
let ioffx = vecmax(ix)
let ioff = ioffy
if ioffx > ioffy
  let ioff = ioffx
end
* leakage over 400 ns, LSB at the input (design notes, section 12.14)
let c0 = 34.4e-15
let lx = ioffx*400e-9/(19*c0)*16.875/16/4.6875e-3
let ly = ioffy*400e-9/(32*c0)*(2/16.875)*16.875/16/4.6875e-3
let leak = lx
if ly > lx
  let leak = ly
end
let ioffpa = ioff*1e12
echo "ioff_pa = $&ioffpa"
echo "leak_lsb = $&leak"
.endc
.end
