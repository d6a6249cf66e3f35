# The residual reads the input pins inside the kick of p2

## Failing case

lightshare.residual on the 256 kHz -6 dBFS tone record at ss_cold (commit 88be9d7, amplifier extracted, other blocks schematic), with a band for each octave from 1 to 32 kHz, puts the input sampling's residual at -92.2 dBFS from 1 to 2 kHz. That is 5.7 dB under the record's own noise in the same octave and would make input sampling the largest unshaped error there, enough to explain most of the 2.3 dB by which the record's lowest octave lies above the ideal loop on the same input. The same fit gives a sampling gain of 0.9956 and leaves 239 uV rms.

## Cause

The residual reads the pins (v(inp) - v(inn), behind the 1 kOhm of each pin) where p2 falls, 1.37 ns after the rising clk edge. The pins are quiet up to the edge, but the fall of p2 kicks them through the input switches. In the period that starts at 3.9297 ms the differential pin voltage goes from -58.693 mV to -59.303 mV at the p2 crossing and rings for about 5 ns. Over the record, the pins read at the fall of p2 differ from the pins read at the rising clk edge by 1.24 mV rms (1.75 mV at most), of which 0.43% follows the input and part follows the bit.

With the pins read at the rising clk edge, Cs1's voltage where p2 falls is the pin voltage times 0.99985:

| pins read at | sampling gain | left, rms | 1-2 kHz | 2-4 kHz | 4-32 kHz |
|---|---|---|---|---|---|
| fall of p2 (lightshare.residual) | 0.99557 | 238.6 uV | -92.2 dBFS | -111.0 dBFS | -113.4 to -112.6 dBFS |
| rising clk edge | 0.99985 | 12.4 uV | -120.9 dBFS | -126.9 dBFS | -127.4 to -127.3 dBFS |

The noise figures are the mean of one bin against a full-scale sine over valid samples 20 to 4,114. Input sampling is therefore not a cause of the lowest octave's excess.

## Fix

lightshare.tone_compare reads the input at the rising clk edge before each valid sample, where the pins have settled, and gives it to the model. lightshare.residual is unchanged and still reads the pins at the fall of p2, so its sampling_gain and sampling figures carry the kick. The -113.4 dBFS of input sampling in E8 of doc/design_review.rst is from this record and this read. The 1.024 MHz -6 dBFS record at ss_cold (circuit of 21e4182) shows the same: its sampling figure from 4 to 8 kHz is -85.9 dBFS with the pins read at the fall of p2 (gain 0.9955, 243 uV rms left) and -113.9 dBFS with them read at the rising clk edge (gain 0.99986, 20.2 uV rms left). The -84 dBFS of D8 was read the same way from the earlier 2,100-period records, which have not been read again. The read in lightshare.residual should move to the rising clk edge.
