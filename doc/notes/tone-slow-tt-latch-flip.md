# The idle latch flipped in a long step of the 256 kHz tone record at tt too

The 256 kHz -6 dBFS tone record at tt (`signoff sim sweeps/modulator_sweeps.toml tone_slow --corner tt`, the circuit of 21e4182, amplifier extracted, other blocks schematic, forced decision steps and the seeded comparator noise in) read no bit off the rails, but its post script counts one decision against x2 by 61.6 mV and one period whose decision window holds two changes of bit. It is the failure of notes/tone-slow-latch-flip.md, met at ss_cold, now at the typical corner.

## What the record shows

Read from the record's bitstream.txt and states.txt at the rising clk edge of 2.97661 ms:

- bit had been high from the period before. cclk rose 13.3 ns after the clk edge, and the comparator decided for the sign of x2 (-61.6 mV at the input pair's gates): bit fell from 1.33 V to 8 mV between 14.6 and 14.9 ns.
- p1, p2, p1d and p2d had all reached their rails by 16 ns. The steps then grew to 10 to 22 ns, and bit rose from 0 V to 1.78 V inside the single step from 106.96 to 124.71 ns (17.75 ns long), with no clock edge near it. x2 at the gates moved by 7 mV in the same step, which is the latch's own kick back through the comparator.
- bit stayed high to the falling clk edge, where it was read, so the loop took a DAC level against x2 in that period.

## State

Not fixed, and the bench and the comparator were not changed here. The item of notes/tone-slow-latch-flip.md (signoff/pending, tone-slow-latch-flip) now has a case at tt, where the flip came 110 ns after clk against 150 ns at ss_cold. lightshare.tone_compare compares this record with the model as it stands, so the one wrong DAC level is in the transistor spectrum.
