* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 44.80f
cxvgpop vgp op 2.68f
cxvgpon vgp on 95.29f
cxvgnop vgn op 95.49f
cxvgnon vgn on 2.64f
cxopon op on 19.73f
cxvgp vgp 0 374.99f
cxvgn vgn 0 380.31f
cxop op 0 340.65f
cxon on 0 318.22f
cxlp lp 0 699.99f
cxln ln 0 568.19f
cxlbp lbp 0 698.73f
cxlbn lbn 0 577.88f
