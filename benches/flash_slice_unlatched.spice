* The flash slice as the residue decks load the MDAC with: its input stage, without its latch.
* These decks read the stage-1 residue, which reaches the flash only through the input stages; the latch sits
* behind the preamplifier, and no residue deck reads its decision. The latch is 25 of a slice's 40 devices, and
* leaving it out takes about 45 % off the CPU of these decks (CPU-time note, Latches out of the residue decks).
* The ladder_taps deck takes this slice too, since the taps meet only the sampling capacitors of the input stages.
* The latches' own pull on the residue lines when cmp2 rises is judged on the whole flash by the flash_load
* bench, and the conversion, edge and loop decks carry the whole slice.
.subckt flash_slice resp resn tapa tapb phi1 phi1b phi1e phi1eb phi2 phi2b cmp2 vcm ibias d vdd vss

* INPUT STAGE
xin resp resn tapa tapb prep pren phi1 phi1b phi1e phi1eb phi2 phi2b vcm ibias vdd vss flash_input

* LOADS
* The preamplifier outputs keep their wire load, and cl_* stands for the latch's inputs with cmp2 low: 8.2 fF at tt
* and 8.5 fF at ss_hot in an AC run of one input stage and its latch. Without it the settling deck read 2.2 % (tt)
* and 2.5 % (ss_hot) less error than with the whole slice, and with it 1.1 % and 0.6 % less. The decision line
* has no driver here and keeps a DC path.
cw_prep prep vss 2f
cw_pren pren vss 2f
cl_prep prep vss 8f
cl_pren pren vss 8f
rkeep_d d vss 1g

.ends flash_slice
