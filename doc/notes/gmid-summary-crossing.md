# gm/ID summary: wrong crossing for short pfet

Symptom: the summary gave pfet_01v8 L 0.15 at tt an id_w of 0.002 uA/um at gm/ID 15 (vgs 0.29 V).

Cause: gm/ID for that device does not fall steadily as VGS rises. It dips to 14 near 0.4 V and peaks again at 15.3 near 0.62 V, so the first crossing of 15 after the peak lies in weak inversion.

Fix: the summary now takes the last crossing, the one on the strong-inversion side (vgs 0.68 V, 0.67 uA/um). For pfet_01v8 L 0.15 at ff_hot, gm/ID never gets back up to 15 and the summary prints n/a.
