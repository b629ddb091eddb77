* ----------------------------------------------------------------------
* controls.sp    Static select, range and mode lines
* ----------------------------------------------------------------------
* Included after fixture.sp by every deck whose lines stay put. A deck
* that drives the lines from chirlev_ctrl leaves this file out.

.param gain=6 range=0 loop1=1 loop2=1 fast_mode=0 power_down=0

* ----------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------
* Logic levels follow the supply, 1 kOhm drivers.
eg0      gd0   0      vdd 0  {gain == 0}
eg1      gd1   0      vdd 0  {gain == 1}
eg2      gd2   0      vdd 0  {gain == 2}
eg3      gd3   0      vdd 0  {gain == 3}
eg4      gd4   0      vdd 0  {gain == 4}
eg5      gd5   0      vdd 0  {gain == 5}
eg6      gd6   0      vdd 0  {gain == 6}
erng     rd    0      vdd 0  {range}
edcoc1   dd1   0      vdd 0  {loop1}
edcoc2   dd2   0      vdd 0  {loop2}
efast    fd    0      vdd 0  {fast_mode}
epd      pdd   0      vdd 0  {power_down}
rg0      gd0   g0     1k
rg1      gd1   g1     1k
rg2      gd2   g2     1k
rg3      gd3   g3     1k
rg4      gd4   g4     1k
rg5      gd5   g5     1k
rg6      gd6   g6     1k
rrng     rd    rng    1k
rdcoc1   dd1   dcoc1  1k
rdcoc2   dd2   dcoc2  1k
rfast    fd    fast   1k
rpd      pdd   pd     1k
