front-end input noise, an estimate
* ngspice has no periodic noise analysis, so this stationary .noise of integrator 1 in a dc
* loop through its dac port is an estimate. The source resistor is kept quiet, since its noise
* belongs to the signal.

* supply and references with their source resistance
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vrefp}
rrefp refp vrefp 10
vrefn_source refn 0 {vrefn}
rrefn refn vrefn 10
vcm_source cm 0 {vcm}
rcm cm vcm 10

xbias vdd 0 ib1 ib2 bias
vsignal signal 0 {vcm} ac 1
rsource signal vin 1000 noisy=0
xint1 vdd 0 vin v1 vcm vrefn v1 ib1 integrator1

* next stage, held by its own dac port, complementary dac driver at rest
xint2 vdd 0 v1 vin dacc v2 vcm vrefn v2 ib2 integrator2
vdrive drive 0 0
xdacc vdd 0 vrefp vrefn drive dacc dac_driver

.control
set num_threads=1
* output noise referred to the source over the 192 kHz band
noise v(v1) vsignal dec 20 1 192k
setplot noise2
print inoise_total onoise_total
rusage all
.endc
.end
