* Tops that the metering tool must refuse
.subckt decoupled vdd vss out
xleaf vdd vss out inner leaf
Cdecouple vdd vss 1p
.ends

.subckt doubled vdd vss out
xfirst vdd vss out inner leaf
xsecond vdd vss inner out leaf
.ends

.subckt unpowered vdd vss out
xleaf high vss out inner leaf
.ends
