# Setup at the slow corner: low-threshold cells, and adders left to ABC

The first pass of rx_ctrl through the stock flow used the platform's default regular-threshold cells. The slow-corner timing of its floorplan (ideal clocks, no wires, flow/run.sh floorplan and one OpenSTA read) had 246 ck1g endpoints short, the worst at −1968 ps in `cdr` and −836 ps in `pk_decode`. The flow now takes the kit's low-threshold cells (`ASAP7_USE_VT = LVT`), as the rest of the slice uses the low-threshold devices, which left 91 endpoints short, the worst at −1202 ps and −336 ps.

The worst paths then ran through chains of `FAx1` cells whose inverted carry fed the next one through an inverter. The platform's adder map extracts every full adder into a `FAx1` after the generic mapping, and ABC can't restructure a cell that is already mapped, so every adder of the logic was a ripple chain. With `ADDER_MAP_FILE` cleared, ABC maps the adders for its delay target, and the floorplan's worst slow-corner slack went from −1202 ps to +12.4 ps. The routed block meets setup by 17.23 ps at the slow corner and 121.09 ps at the fast one (flow bench on three cores, extracted layout).

The path that sets the slow corner's slack ends in `cdr`'s vote and level counts, which add ±1 for each of the sixteen bits of a word in turn. A trial that counted them with a tree of small adders instead gave the floorplan −255.9 ps with the adder cells and +37.4 ps with ABC's adders (975 and 1049 µm² of cells after synthesis). Routed, the trial missed setup by 156.77 ps at the slow corner with the adder cells (a report kept among the flow bench's test fixtures) and met it by 40.86 ps with ABC's, the next path then being the pilot D correction in `train_seq`. The chain was kept, because it meets and leaves the RTL as it was verified.
