# VSAT shifted after the follower missed its body effect

The first VSAT added the I x R shift at the follower source, with the follower gate at VPDB. The
detector followers carry the signal on their gates, where the body effect scales the hold level by
about 0.8, so that VSAT equalled a 455 mV sine at the detector input instead of the intended 385 mV
(satdet at tt, read off the reference detectors). The shift now sits on the replica follower gate,
above VPDB, and a copy of the shift current returns the same current out of VPDB.
