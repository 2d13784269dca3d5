# Ring oscillators at tt (ngspice, transistor level)

Each ring: the enable stage (nand2_1) plus stages-1 inverting stages of the load kind, every stage net an RC pi ladder of the given wire (the same network as the SPEF). Stage delay = period / (2 x stages).

| load | wire | stages | cell | frequency | period | stage delay |
|---|---|---|---|---|---|---|
| std | met2:150um | 11 | sg13g2_inv_1 | 298.38 MHz | 3351.5 ps | 152.34 ps |
| npass | met2:150um | 11 | sg13g2_inv_1 | 76.75 MHz | 13029.9 ps | 592.27 ps |
| ppass | met2:150um | 11 | sg13g2_inv_1 | 78.34 MHz | 12765.1 ps | 580.23 ps |
| nrich | met2:150um | 11 | sg13g2_inv_1 | 387.91 MHz | 2577.9 ps | 117.18 ps |
| prich | met2:150um | 11 | sg13g2_inv_1 | 396.57 MHz | 2521.6 ps | 114.62 ps |
| std | met2:10um | 11 | sg13g2_inv_1 | 1265.31 MHz | 790.3 ps | 35.92 ps |
| npass | met2:10um | 11 | sg13g2_inv_1 | 196.49 MHz | 5089.2 ps | 231.33 ps |
| ppass | met2:10um | 11 | sg13g2_inv_1 | 201.68 MHz | 4958.4 ps | 225.38 ps |
| nrich | met2:10um | 11 | sg13g2_inv_1 | 1053.22 MHz | 949.5 ps | 43.16 ps |
| prich | met2:10um | 11 | sg13g2_inv_1 | 994.86 MHz | 1005.2 ps | 45.69 ps |

Defaults: pass NMOS w=0.74 um l=130 nm (gate at VDD), pass PMOS w=1.12 um l=130 nm (gate at VSS), rich factor 4.

Regenerate: `make ring-report`.
