* One slice of Joivane's back-end flash: the input stage that samples the residue against its two taps,
* and the double-tail latch that decides on its preamplifier output.
.subckt flash_slice resp resn tapa tapb phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d vdd vss

* INPUT STAGE
xin resp resn tapa tapb prep pren phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input

* LATCH
* Both inputs of each latch pair take the preamplifier output, so the two pairs of the double-tail cell see the
* full difference.
xc prep pren pren prep cmp2 d dn vdd vss comparator

* WIRE LOADS
* Estimated before layout: 2 fF on each preamplifier output.
cw_prep prep vss 2f
cw_pren pren vss 2f

.ends flash_slice
