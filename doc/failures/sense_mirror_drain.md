# Sense mirror reading high

Each sense mirror had its drain at its sense string's tap, 0.2 V under vdd, while its diode sat at its own VGS. At 8 um the NMOS still moves about 7% per volt of drain voltage, so the mirror read 1.6% high at ss_cold, 2.3% at tt and 3.8% at ff_cold (schematic, a drain sweep of xsmirror1 with the leg in test mode). That error adds to the leg's own difference between the two modes, and alone it used up most of the 2% between a leg's normal-mode current and its copy at ss_cold.

Three units under each sense tap, and two under the divider's high edge, put all four NMOS mirrors' drains eight units under vdd, near the diodes' VGS at 1.08 V. The mirror error is now about 0.5% at ss_cold. The units under the taps set no ratio, so they sit outside the matched array, after its dummy. At 1.32 V the drains are still about 0.3 V above the diodes, so the copies read about 3% high at ff_cold.
