* EN held high

* The pin follows the supply through 1 kOhm, as a driver on VDD would hold it.
een ens 0 vdd 0 1
ren ens en 1k
