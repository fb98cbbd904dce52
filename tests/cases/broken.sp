* Deck with an undefined model
Vin in 0 dc 1
M1 in in 0 0 nosuchmodel w=1u l=1u
.control
op
print v(in)
.endc
.end
