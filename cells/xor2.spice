* Two-input XOR
.subckt xor2 a b y vdd vss

* input complements
xia a abar vdd vss inv
xib b bbar vdd vss inv

* pass a while b is low, its complement while b is high
xpa a y bbar b vdd vss tgate
xpb abar y b bbar vdd vss tgate
.ends
