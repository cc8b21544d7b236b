* Deck that names a model no library holds
v1 a 0 1
xm1 a a 0 0 nokit_nmos w=1u l=1u
.control
op
echo "half = 1"
.endc
.end
