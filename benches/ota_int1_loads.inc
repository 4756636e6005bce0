* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 45.56f
cxvgpop vgp op 2.70f
cxvgpon vgp on 94.76f
cxvgnop vgn op 95.07f
cxvgnon vgn on 2.69f
cxopon op on 20.70f
cxvgp vgp 0 367.97f
cxvgn vgn 0 371.12f
cxop op 0 332.64f
cxon on 0 312.09f
cxlp lp 0 689.65f
cxln ln 0 558.66f
cxlbp lbp 0 689.60f
cxlbn lbn 0 567.92f
