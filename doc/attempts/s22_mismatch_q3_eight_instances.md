# S22 over mismatch, attempt 4: Q3 as eight one-emitter instances, retuned

The sensitivity study (`make sensitivity`) showed that S22 follows Q3's size and not its current: a 10% smaller Q3 moves S22 by 1.3 to 1.6 dB, and 10% of current alone by under 0.03 dB. Q3 (npn13G2, Nx 8) was therefore drawn as eight separate Nx 1 instances in a row, 1.55 um apart, with its reference 1.55 um from the first, collectors on a Metal2 bar and the base bypass under the row. The eight area draws average to about 3.5%. The cell grew from 208 by 420 um to 250 by 420 um, and DRC, LVS, extraction, core_dc and the layout fault all passed (`signoff run signoff/lna60_core.toml`). The extracted o net rose from 6.9 to 10.4 fF and s from 21.9 to 28.8 fF.

The extra collector capacitance pulled the first resonator down, so the output network was retuned over 25 candidates on the extracted core: Lo 151 to 123 pH, Cc 20 to 22 fF and the damping rppd at o from 1.4 to 1.2 kohm.

| Extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21 at 60 GHz (dB), before 14.58, 14.07, 11.22, 16.65 | 13.83 | 13.29 | 10.35 | 15.90 |
| Least S21 57 to 64 GHz (dB), before 13.67, 12.74, 9.53, 14.53 | 12.88 | 11.89 | 8.52 | 13.70 |
| S22 (dB), nominal | -11.84 | -11.09 | -11.25 | -11.09 |
| Worst S22 over 30 samples (dB) | -10.79 | -10.10 | -9.69 | -10.14 |
| Samples above -10 dB | 0 | 0 | 2 | 0 |
| Worst S21 at 60 GHz over 30 samples (dB) | 13.27 | 12.87 | 10.04 | 15.11 |

The figures come from `signoff sim` runs of sparams, noise and loop at nominal and sparams over 30 samples at each corner, on a copy of commit 648314a with the change, on 23 December 2026. NF, K, mu, the loop's gain margin (6.46 dB at ff_cold), the quiet bench at ff_cold (70.4 dB) and DC power at tt (8.75 mW) held. Q3's current spread fell to 3.5 to 4.0%.

S22 over mismatch went from 24 misses in 120 samples (worst -8.22 dB) to 2 (worst -9.69 dB at ss_hot), so Q3's size is confirmed as the cause. The retune cost about 0.8 dB of S21 at every corner, because keeping S22 across the band with the corners still moving the response by 5 to 6 GHz needed more damping at o and a smaller Lo. At ss_hot that leaves S21 over mismatch 0.04 dB above its limit and the band's least S21 1 dB further under it. The change was not kept. It comes back together with a centred, wider response that leaves room for the damping.
