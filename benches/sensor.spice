* Sensor: a membrane capacitor between two bond pads

* Pad capacitance: an 80 um pad stacked on Metal1 over substrate, 6,400 um2 at 37 aF/um2
* (SG13G2 Process Specification, section 2.17, Metal1 - Substrate area capacitance), so 240 fF.
* ESD: the kit's 2 kV diodes to VDDA and VSSA on each pad, which also give the pad's leakage.
* Series resistance and membrane leakage are assumed values for a packaged sensor: 2 Ohm of
* bond wire and electrode on each side, 1 TOhm across the membrane and from each electrode to
* the case, and 1 pF from each electrode to the case.

.subckt sensor DRV_PAD SNS_PAD VDDA VSSA params: cs=6p
* membrane
cm drv_electrode sns_electrode {cs}
rm drv_electrode sns_electrode 1t

* electrodes to the case
cdc drv_electrode VSSA 1p
csc sns_electrode VSSA 1p
rdc drv_electrode VSSA 1t
rsc sns_electrode VSSA 1t

* bond wires
rdw drv_electrode DRV_PAD 2
rsw sns_electrode SNS_PAD 2

* pads
xpd DRV_PAD VSSA cparasitic c=240f
xps SNS_PAD VSSA cparasitic c=240f
xedu VDDA DRV_PAD VSSA diodevdd_2kv
xedd VDDA DRV_PAD VSSA diodevss_2kv
xesu VDDA SNS_PAD VSSA diodevdd_2kv
xesd VDDA SNS_PAD VSSA diodevss_2kv
.ends sensor
