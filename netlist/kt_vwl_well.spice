* n-well of the boosted wordline rail VWL, as drawn: the wordline drivers' stripe and the boost's switch
* Magic extracts no well junction, so every bench that holds the boost hangs this on VWL. It is the
* capacitance of the kit's n-well junction (ddnwpsub in the kit's diodes.lib: its area and corner
* diodes, xd = 0) over the drawn wells' 139.7 um2 and 98.7 um, and equals that subcircuit's from 0 to
* 1.6 V at -40, 27 and 85 C. The kit's subcircuit also holds a DC diode behind 500 kOhm, which stopped
* a mismatch run of the write-time walk at sf_cold with "timestep too small"; over these wells it
* carries less than 1 fA, so it is left out.

.subckt kt_vwl_well VWL VSS
djunction VSS VWL kt_well_area area=139.7 pj=98.7
dcorner VSS VWL kt_well_corner area=1e-10 pj=14.4
.model kt_well_area d level=1 is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357 cjsw=471.3008e-18 mjsw=0.2842892
+ php=0.6372219 tnom=27 tlevc=0 tlev=2
.model kt_well_corner d level=1 jsw=1e-25 cjsw=389.8354e-18 mjsw=0.3029153 php=0.51 tnom=27 tlevc=0 tlev=2
.ends kt_vwl_well
