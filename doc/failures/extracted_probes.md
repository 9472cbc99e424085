# Device probes lost in the extracted core

The first runs of the sparams and noise benches on the extracted core stopped with "no such device or model name q.xcore.xmain.xq1.qnpn13g2". The extraction is flat, so Q1 becomes the instance Xmain_xq1 of lna60_core, and the sign-off command renames node paths such as v(xcore.xwindow.sense1) but leaves device paths behind @q. as they are. The benches now read the collector currents in the collector coils of lna60_network, outside the core, where Lx, Ly and Lo carry exactly Q1's, Q2's and Q3's collector current at DC. The core's DC bench reads the leg and comparator currents from the drops across the sense and divider rppd strings in test mode, and the per-device noise shares moved to the noise_schematic bench, which runs on the schematic.
