* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 39.86f
cxvgpop vgp op 2.67f
cxvgpon vgp on 93.02f
cxvgnop vgn op 93.19f
cxvgnon vgn on 2.64f
cxopon op on 17.37f
cxvgp vgp 0 338.20f
cxvgn vgn 0 343.12f
cxop op 0 306.45f
cxon on 0 282.24f
cxlp lp 0 634.48f
cxln ln 0 512.53f
cxlbp lbp 0 633.67f
cxlbn lbn 0 522.52f
