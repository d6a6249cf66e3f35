# tone_slow asked for an SNDR that its record cannot give

The 256 kHz tone record (`make tone-slow`, sweeps/modulator_sweeps.toml, tone_slow) is the review's balanced-latch case: a -6 dBFS 250 Hz tone at ss_cold, 4,116 samples after five periods of reset, of which the post script reads 4,096. Its first run to the end (`signoff sim sweeps/modulator_sweeps.toml tone_slow --corner ss_cold -j 1`, commit 88be9d7, amplifier extracted, other blocks from their schematics, 9,685 s of CPU, 2 h 46 min) finished its transient and then failed in the post script: `tone 250.0 Hz is outside the band (312.5 to 1000.0 Hz)`.

## Cause

Over 4,096 samples at 256 kHz a bin is 62.5 Hz, so the 250 Hz tone is bin 4. The 4-term Blackman-Harris window's DC skirt takes bins 0 to 4, which lightshare.spectrum leaves out of every band, so the tone lies inside it and no in-band SNDR can be read. The 1 kHz band holds 16 bins in all. The bench had been written with the tone and record length of the failing case and the post options of the 1.024 MHz record, and had not been run to its end before.

## Fix

`lightshare.post tone` takes `--band` and `--tone` together or not at all. Without them it prints `noise_dbfs`, the mean noise of one bin from `--piece-low` to `--floor-band` against a full-scale sine, for the whole record beside the pieces. tone_slow now reads the noise from 1.25 to 4 kHz that way and keeps the record as it was, since the record is the review's case. tests/test_post.py holds a 250 Hz record of the ideal loop over 4,116 samples: with `--band` it fails with the message above, and without it noise_dbfs equals lightshare.spectrum.noise_dbfs of the same bits. The SNDR in 1 kHz is the model's figure.

The post was then run by hand on the finished record with the new options (`python3 -m lightshare.post tone --floor-band 4000 --pieces 4 --piece-low 1250 bitstream.txt`), and lightshare.residual on its states; doc/design_review.rst (E8) gives the figures. The transient was not run again.
