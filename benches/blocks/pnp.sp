* PNP array driven at its emitters

* branch currents into the unit and the array of eight
ia 0 ea dc 100n ac 1
ib 0 eb dc 100n
xpnp ea eb 0 0 bg_pnp_array
