* Chopper
.subckt chopper ap an bp bn ch chb vdd vss

* straight
xs1 ap bp ch chb vdd vss tgate
xs2 an bn ch chb vdd vss tgate

* crossed
xs3 ap bn chb ch vdd vss tgate
xs4 an bp chb ch vdd vss tgate
.ends
