# The row's p+ tap ended flush with its psdm

## Symptom

A KLayout run of the SKY130 rules on commit bb8c9f5 reported psd.5a (diffusion or tap 0.125 um inside psdm)
twice on divider_sc, at (7.4, 575.38) and (333.96, 575.38): the two ends of the switch row's p+ tap. signoff's
DRC, which runs Magic and the kit's KLayout deck, passed the same drawing.

## Cause

`layout/divider_sc.py` fills the gaps between the leaves, and one gap at each end of the row, with the leaves'
full-width bands, so that the taps, implants and wells run on unbroken. The p+ tap and its psdm band share the
same x extent, so at the row's two outer ends the psdm stopped exactly where the tap did. Inside the row each
end of a band meets its neighbour's, and no end is exposed. The kit's KLayout deck as installed here has no
nsd.5a or psd.5a rule.

## Fix

The psdm goes on 0.125 um past both ends of the row's p+ tap. The cell's outline stays 399.34 x 606.23 um, and
the extraction (`signoff extract signoff/divider_sc.toml divider_sc`) is the same line for line as before, so
no figure from the extraction changes. `tests/test_layout.py` grows each diffusion and tap that an implant covers
by 0.125 um and requires the growth to lie inside that implant or the other one, for psdm and for nsdm, on the
whole core; its two small cases are a tap strip flush with its psdm at one end, which it finds, and the same strip
with the psdm 0.125 um past the end, which it passes. The drawing before the fix gives exactly the two reported
places; after it, none. After the fix the kit's KLayout deck (feol, beol, offgrid) reports no item, and signoff's
DRC and LVS pass (`--only drc,lvs`).
