* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit
* build/signoff/divider_sc/netlists/divider_sc.spice: C among int1's virtual grounds and outputs, the rest of each
* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's
* top-plate C to ground besides the C across its plates
cxvgpvgn vgp vgn 48.87f
cxvgpop vgp op 2.70f
cxvgpon vgp on 96.21f
cxvgnop vgn op 96.54f
cxvgnon vgn on 2.72f
cxopon op on 22.58f
cxvgp vgp 0 394.14f
cxvgn vgn 0 393.26f
cxop op 0 355.56f
cxon on 0 338.94f
cxlp lp 0 731.25f
cxln ln 0 599.73f
cxlbp lbp 0 734.09f
cxlbn lbn 0 610.60f
