* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 45.04f
cxvgpop vgp op 2.70f
cxvgpon vgp on 94.93f
cxvgnop vgn op 95.24f
cxvgnon vgn on 2.70f
cxopon op on 20.70f
cxvgp vgp 0 367.68f
cxvgn vgn 0 366.52f
cxop op 0 333.20f
cxon on 0 312.22f
cxlp lp 0 691.08f
cxln ln 0 560.01f
cxlbp lbp 0 690.98f
cxlbn lbn 0 569.32f
