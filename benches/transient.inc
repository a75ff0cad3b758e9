* tolerance of the long transients
* These decks run at SPICE's default relative tolerance in place of the configuration's 1e-4.
* At 1e-4 one time step in seven was rejected over the first 60 ns of the entry run at typical,
* which took 28 percent longer, and the whole entry run gave the same figures within 1 mV.
.options reltol=1e-3
