* Divider whose measure falls past the end of the transient
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
meas tran late when v(b)=0.5 rise=3
echo "late = $&late"
.endc
.end
