# Systematic offset of the ladder's two loops

The first reading buffer drove the string through a 4-fin pass device under 2-fin mirror loads, and its output sat 5.2 mV (1.5%) below vref at tt in a scratch operating point of the schematic. The pass device ran at a much higher current density than the mirror loads, so the first stage balanced with a gate voltage difference that its gain of about 15 could not remove. The pass device is now sized at the loads' current density (60 fins against 8-fin loads), and the string top follows vref within 0.22, 0.37 and 0.02 mV at tt, ss and ff (`python -m laokeen.ladder op`, schematic).

The threshold string's centre loop had the same fault. With a 4-fin sink the centre tap sat 7.3 mV below mid at tt, and with a 1-fin sink 3.4 mV above it. The 2-fin sink leaves −1.6, −3.0 and −2.5 mV at tt, ss and ff, which moves the threshold pair's common mode by that much and does not move the threshold at code 0.
