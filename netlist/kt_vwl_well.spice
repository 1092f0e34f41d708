* n-well of the boosted wordline rail VWL, as drawn: the wordline drivers' stripe and the boost's switch
* Magic extracts no well junction, so every bench that holds the boost hangs this on VWL.
* Area and perimeter are those of the drawn wells, in m2 and m.

.subckt kt_vwl_well VWL VSS
xjunction VWL VSS ddnwpsub ab=139.7p pb=98.7u
.ends kt_vwl_well
