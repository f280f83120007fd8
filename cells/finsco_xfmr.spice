* Lumped step-up transformer of the tank. It is never drawn, because the
* kit has no inductor model and Magic extracts no inductance.

.subckt finsco_xfmr da db ga gb vb

* PRIMARY
* 3 nH differential, Q 10 at 2.44 GHz: 2 pi 2.44G 3n / 10 = 4.6 ohm
lprimary da pa 3n
rprimary pa db 4.6

* SECONDARY
* n = 2 so 12 nH end to end, same Q: 18.4 ohm split over the halves.
* Each half is 3 nH and the halves couple at 0.98, so the ends see
* 3 + 3 + 2 * 0.98 * 3 = 11.9 nH with the centre tap vb between them.
lsecondary1 ga sa 3n
rsecondary1 sa vb 9.2
lsecondary2 vb sb 3n
rsecondary2 sb gb 9.2

* COUPLING
* primary to each half at 0.7 gives k = 0.7 end to end; same dot
* orientation on both windings, so ga is in phase with da
kprimary1 lprimary lsecondary1 0.7
kprimary2 lprimary lsecondary2 0.7
khalves lsecondary1 lsecondary2 0.98

.ends finsco_xfmr
