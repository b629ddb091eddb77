* ----------------------------------------------------------------------
* op.sp    Tail headroom of every OTA at its operating point
* ----------------------------------------------------------------------
* Printed in the order OTA1, OTA2, int1, PGA OTA, int2.

.include fixture.sp
.include channel.sp
.param gain=6 range=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0

.control
set num_threads=1
op
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xbiquad.xota1.tail))
print tail_vsd_mv
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xbiquad.xota2.tail))
print tail_vsd_mv
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xbiquad.xint1.tail))
print tail_vsd_mv
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xpga.xota.tail))
print tail_vsd_mv
let tail_vsd_mv = 1000 * (v(vdd) - v(xdut.xpga.xint2.tail))
print tail_vsd_mv
.endc

.end
