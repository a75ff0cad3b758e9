* supply grid
Vsup sup 0 {vdd}
Rgrid sup grid 0.5
Lgrid grid vcc 0.5n

* compliance of the reference source to its own supply
.model compliance d is=1e-14 n=1

* reference current, 200 uA as rated; the ratings run sets it with --at iref=...
.param iref=200u
