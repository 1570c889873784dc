* 2-bit flash quantizer

.subckt quantizer vdd vss clk vin tlo tmid thi qlo qmid qhi
* each q is high while its tap lies above vin
xlo vdd vss clk tlo vin qlo qlob strongarm
xmid vdd vss clk tmid vin qmid qmidb strongarm
xhi vdd vss clk thi vin qhi qhib strongarm

* wire estimates to the code buffers
cwlo qlo vss 10f
cwmid qmid vss 10f
cwhi qhi vss 10f
.ends
