.subckt decap top bot

* One 64 um square unit, 4096 um2 against the kit's 5625 um2 limit for one MIM device
* (MIM.g). The low capacitance corner takes 10 % off the MIM, so 64 um still gives 5.5 pF
* there, and the two cells on vref keep the 10.8 pF that the reference's settling was
* simulated with. The bottom plate goes to vss, so its substrate coupling lands there too.
xc top bot cap_cmim w=64u l=64u

.ends decap
