* ----------------------------------------------------------------------
* op.sp    Tail headroom and output common mode of every OTA
* ----------------------------------------------------------------------
* Printed in the order OTA1, OTA2, int1, PGA OTA, int2. The output common
* mode is taken against vcm, so a CMFB that has run out of range shows.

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

let out_cm_mv = 1000 * ((v(xdut.o1p) + v(xdut.o1n)) / 2 - v(vcm))
print out_cm_mv
let out_cm_mv = 1000 * ((v(xdut.midp) + v(xdut.midn)) / 2 - v(vcm))
print out_cm_mv
let out_cm_mv = 1000 * ((v(xdut.o3p) + v(xdut.o3n)) / 2 - v(vcm))
print out_cm_mv
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print out_cm_mv
let out_cm_mv = 1000 * ((v(xdut.o6p) + v(xdut.o6n)) / 2 - v(vcm))
print out_cm_mv
.endc

.end
