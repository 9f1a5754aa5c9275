# Reading tap held off by the comparator's kickback

The first reading selector (2-fin NMOS switches at every level, 12 kΩ string) settled into the 12-fin stand-in comparator within 0.22 mV at ss. Into the detector's comparator cell, whose threshold pair has 64-fin PMOS devices, the tap at the clock edge sat 0.95 mV below its operating point at code 63 (scratch settle run at ss, schematic, against the 0.5 mV limit). The comparator kicks rdp up by about 300 mV while it evaluates and down by about 180 mV when it resets, and the 30 kΩ of the selector did not recover the reset kick in the 450 ps before the next edge.

With 4, 4 and 8 fins per selector level and an 8 kΩ string the worst step was 0.51 mV, and with 8, 8 and 16 fins it was 0.33 mV (both scratch runs at ss with the first 308 mV reading table). The cell keeps 8, 8 and 16 fins. With the reading table as it stands (top tap 128 mV) the worst step is 0.13 mV at ss (`python -m laokeen.ladder settle --corner ss`, schematic).
