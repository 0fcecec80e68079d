topsw_blk: top-plate reset switches alone (on-resistance, off current, R5 leakage)
* The Y reset (minimum, w=0.42) and the X reset (w=3) of cdac_core, each
* with its VCM terminal fed through the bench's 1 kOhm and its top-plate
* terminal forced by a source through 1 kOhm. The on-resistance is the
* voltage across the switch over its current, taken at the ends of the
* top-plate range (0.03 and 1.17 V: the charge equations' X and Y ranges)
* and at vcm. The off current is taken with 0.6 V across, both signs.
* Prints: ron_y_kohm, ron_x_kohm (worst over the range), ioff_pa (largest
* magnitude over both switches and signs), leak_lsb (the input-referred
* error that the worst off current integrates over a conversion's 400 ns of
* floating top plates, in LSB of 4.6875 mV, for X and for Y, the larger).
vdda vdda 0 {vdd}
vcms vcms 0 {vcm}
rcmy vcms vcmy 1k
rcmx vcms vcmx 1k
vrst rst 0 {vdd}
vty tys 0 {vcm}
rty tys ty 1k
vtx txs 0 {vcm}
rtx txs tx 1k
xsy ty vcmy rst vdda 0 topsw w=0.42
xsx tx vcmx rst vdda 0 topsw w=3
.control
set num_threads=1
set wr_singlescale
* on: the top-plate source swept over the top plates' range
dc vty 0.03 1.17 0.57 vtx 0.03 1.17 0.57
let ry = abs((v(ty)-v(vcmy))/((v(tys)-v(ty))/1k))/1000
let rx = abs((v(tx)-v(vcmx))/((v(txs)-v(tx))/1k))/1000
let ron_y = vecmax(ry)
let ron_x = vecmax(rx)
echo "ron_y_kohm = $&ron_y"
echo "ron_x_kohm = $&ron_x"
* off: rst low, 0.6 V across each way (vcm +- 0.6 V)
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
* leakage over 400 ns: X holds 17 units plus the preamp (about 19 C0), an
* error on X reaches the input times 16.875/16; charge lost from Y (32 C0)
* reaches X through the 2-unit bridge, 2/16.875 of y's change, so the same
* charge on Y costs 2/32 of what it costs on X times 19/16.875.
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
