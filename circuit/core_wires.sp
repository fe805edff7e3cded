* core_wires: wiring capacitance of the drawn core's inner nets, for benches that cut them and so
* simulate the core's cells as schematics. totals to vss of the core's extraction (couplings
* included); tests/test_core_wires.py holds them to the extraction within 5 %.
.subckt core_wires lna_p lna_n vin vg1 vss
XClp lna_p vss cparasitic c=52.4f
XCln lna_n vss cparasitic c=52.9f
XCvin vin vss cparasitic c=88.8f
XCvg1 vg1 vss cparasitic c=31.4f
.ends core_wires
