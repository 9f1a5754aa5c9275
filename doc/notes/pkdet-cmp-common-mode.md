# Comparator error at large readings

The comparator compares holdp − holdn with rdp − rdn on two PMOS pairs with their own tails. The detector's holdn stays at the idle hold (about 0.11 V at tt) while holdp rises with the reading, and the reading string is symmetric about 0.5·vref, so the two pairs sit at different common modes and weigh their inputs differently. In a scratch transient of the comparator alone at tt (40 decisions on a ramp, schematic) the decision fell 1 mV late for a 20 mV difference, 4 mV late for 100 mV, and did not flip within ±20 mV for 200 mV and 300 mV.

The top of the reading string was therefore lowered to 0.16 V, where the detector's law is still rising in every range, and the idle hold was set near 0.5·vref − 0.06 V so that the common modes meet near the middle of the string. The SAR run of the pkdet bench reads the effect on the transistors. A reading string that holds rdn at the idle hold and moves only rdp, or a detector with holds symmetric about 0.5·vref, would remove it.
