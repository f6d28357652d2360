* Joivane MDAC core: mdac_array and ota as drawn in one cell
* otap and otan are the OTA outputs, outp and outn the array's side of the same wires; the level above joins
* them, so a loop bench can break the loop between the two.
.subckt mdac_core bp1p bp2p bp3p bp4p bp1n bp2n bp3n bp4n sump sumn outp outn otap otan cmfb ibias
+ up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vrefn vcm vdd vss
xarray bp1p bp2p bp3p bp4p bp1n bp2n bp3n bp4n sump sumn outp outn cmfb ibias
+ up0 up1 up2 down0 down1 down2 mid0 mid1 mid2 phi1 phi1b phi1e phi1eb phi2 phi2b
+ vrefp vrefn vcm vdd vss mdac_array
* sump feeds the inverting input, so the flip-around cap from sump to outp closes negative feedback
xota sumn sump otap otan cmfb ibias vdd vss ota
.ends mdac_core
