* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 40.53f
cxvgpop vgp op 2.69f
cxvgpon vgp on 92.51f
cxvgnop vgn op 92.78f
cxvgnon vgn on 2.68f
cxopon op on 18.18f
cxvgp vgp 0 331.01f
cxvgn vgn 0 334.10f
cxop op 0 298.60f
cxon on 0 275.93f
cxlp lp 0 624.17f
cxln ln 0 502.91f
cxlbp lbp 0 624.55f
cxlbn lbn 0 512.56f
