* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 48.05f
cxvgpop vgp op 2.68f
cxvgpon vgp on 96.75f
cxvgnop vgn op 96.96f
cxvgnon vgn on 2.65f
cxopon op on 21.49f
cxvgp vgp 0 401.04f
cxvgn vgn 0 402.57f
cxop op 0 363.70f
cxon on 0 344.95f
cxlp lp 0 741.78f
cxln ln 0 609.35f
cxlbp lbp 0 743.31f
cxlbn lbn 0 620.65f
