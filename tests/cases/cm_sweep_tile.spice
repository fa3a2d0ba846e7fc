* Behavioural stand-in for crivo_tile, for the cm_sweep bench's tests only.
* Its offset at each Vcm and its unit at each Vcm come from the global
* parameters that the test sets.
.subckt crivo_tile VDD VSS INP INN CLK OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF

* VCM AND CODE
Bcm cm VSS V = (v(INP) + v(INN))/2
Bunits units VSS V = 8*(v(TRIM3) > v(VDD)/2) + 4*(v(TRIM2) > v(VDD)/2) + 2*(v(TRIM1) > v(VDD)/2) + (v(TRIM0) > v(VDD)/2)
Bsign sign VSS V = v(TRIM4) > v(VDD)/2 ? 1 : -1

* OFFSET
* TRIM4 high moves the offset negative, as on the tile
Bvos vos VSS V = v(cm) < 1.525 ? standin_vos_low - v(sign)*v(units)*standin_unit_low
+ : v(cm) < 2.325 ? standin_vos_trim - v(sign)*v(units)*standin_unit_trim
+ : standin_vos_high - v(sign)*v(units)*standin_unit_high

* DECISION
* Outputs low in reset, and neither rises at Vcm above standin_decided_below
Bp drive_plus VSS V = (v(CLK) > v(VDD)/2) && (v(cm) < standin_decided_below) && (v(INP) - v(INN) > v(vos)) ? v(VDD) : 0
Bn drive_minus VSS V = (v(CLK) > v(VDD)/2) && (v(cm) < standin_decided_below) && (v(INP) - v(INN) < v(vos)) ? v(VDD) : 0
Rp drive_plus OUTP 10k
Rn drive_minus OUTN 10k

* BIAS
Riref IREF VSS 200k
.ends crivo_tile
