* =============================================================================
* spad.spice  bench model of the SPAD and its avalanche
* =============================================================================

* The bench drives the cathode at vbd + vexcess. While TRIG is above 0.5 V the
* avalanche current discharges the junction towards vbd through the diode's
* series resistance, so the anode rises by vexcess in about 100 ps and stops
* there by itself. The TRIG pulse stands for the photon.

.subckt spad CATHODE ANODE TRIG vbd=10 rseries=750 cj=50f
cjunction  CATHODE ANODE {cj}

* avalanche
bavalanche CATHODE ANODE i = {1/rseries} * max(v(CATHODE, ANODE) - {vbd}, 0)
+                            * 0.5 * (1 + tanh((v(TRIG) - 0.5) / 0.05))
.ends spad
