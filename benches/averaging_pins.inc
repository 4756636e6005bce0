* Charge meters and averaging pins of the whole-converter benches (converter, startup, startup_mismatch)
* charge meters on the converter's zero-volt probes, 1 V per pC, differential
fdacp 0 qdac v.xdut.vqdacp 1
fdacn qdac 0 v.xdut.vqdacn 1
cqdac qdac 0 1p
rqdac qdac 0 1e15
frefp 0 qref v.xdut.vqrefp 1
frefn qref 0 v.xdut.vqrefn 1
cqref qref 0 1p
rqref qref 0 1e15

* averaging capacitor, bond wires and pads
lbondp avgp padp 2n
lbondn avgn padn 2n
cpadp padp 0 1p
cpadn padn 0 1p
cavg padp padn 16.4n
