# Series rppd in the test path and the +35% margin at ss_hot

To hold each leg's test-mode drain near its normal-mode drain, we first put an rppd between each test switch and its sense diode (about 460 ohm for legs 1 and 2 and 600 ohm for leg 3, about 0.12 V at ss_cold). It brought legs 1 and 2 within 1.6% of their copies at ss_cold (leg 3 read 2.3%), but the schematic self-test at ss_hot, with five units under each sense tap as well, fell to 1.7 to 3.5 mV of margin (2 samples, seed 3). A DC run with +35% at tst1 read 1.24 of nominal against the 1.2 edge.

The cause is that the resistor's drop follows the leg's current. The +35% case raises the drop by a third and the sense diode's VGS by about 60 mV, so at ss_hot the leg's drain reached 0.97 V, 0.11 V under vdd, and the leg lost about 7% of its current in its knee. A reference collector moves by only VT ln(1.35) for the same current. The sense diode's VGS also rises with temperature at this density while VBE falls, so the best fixed drop is 0.19 V at ss_cold and 0.06 V at ss_hot.

We replaced the resistors with cascodes. The test switches run in saturation from a bias of about 0.3 V, so the leg's drain follows the switch's VSG and not the diode below it. With the fault current placed at the leg output the self-test gives 7 of 7 with 23.4 mV of margin at ss_hot (schematic, 2 samples, seed 3).
