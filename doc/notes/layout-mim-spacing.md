# First Magic DRC of the amplifier layout

Magic's full DRC of the first drawn amplifier gave 1,267 errors of two kinds. 18 were capm.11: the via stacks that bring the Miller and CMFB plates down to their tracks sat about 1.2 um from the MIM plates, against 1.34 um to unrelated metal3. The rest were via2.4a, because the via2 areas were drawn 0.37 um wide inside 0.45 um pads, so the metal2 reached only 0.04 um past them.

Fix: capacitor rows keep 1.2 um more between the plates and their channel, and via2 is drawn at its minimum 0.28 um inside 0.46 um pads. Magic and KLayout then reported no errors.
