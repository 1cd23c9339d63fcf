.subckt decap top bot

* One 64 um square unit, 4096 um2 against the kit's 5625 um2 limit for one MIM device
* (MIM.g). The low capacitance corner takes 10 % off the MIM, so 64 um still gives 5.5 pF
* there, and the two cells on vref keep the 10.8 pF that the reference's settling was
* simulated with. The bottom plate goes to vss, so its substrate coupling lands there too.
xc mid bot cap_cmim w=64u l=64u

* The 2 nH bond wire rings with the on-chip decoupling near 1 GHz, and the pin's 100 nF
* shorts the source's own 10 ohm there. Each cell therefore has about 29 ohm in series
* (7 ohm/sq over 3.5 squares and 4.5 ohm um at each end), so the two cells on vref give
* about 14 ohm against sqrt(2 nH / 10.8 pF) = 13.6 ohm, a Q near 1.
xr top mid bot rsil w=2u l=7u

.ends decap
