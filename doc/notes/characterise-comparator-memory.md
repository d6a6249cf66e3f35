# The comparator's threshold depends on the bits before it

## Failing case

benches/model/comparator_offset.sp first read the threshold of the nominal comparator as the level where bit rose on a staircase from -200 uV up in 10 uV steps, and where it fell on the way back. At tt the deck found 21 changes of bit on each way instead of one: above -95 uV the decisions alternated high and low on every step, up to +105 uV. At ss_cold, with 25 uV steps, the decisions were mixed from -200 to +150 uV, and after a low bit the comparator decided high at -125 uV but low at -75 to 0 uV.

## Cause

The StrongARM precharges completely between decisions, and the staircase's input is reset by the sampling switch every period, so the memory is in the comparator's latch and its window logic. Which part holds it was not separated. The comparator is nominal and noiseless in this bench, so the mixed decisions are deterministic.

## Fix

The deck prints every decision of a 25 uV staircase from -600 uV up and back down, and lightshare.characterise takes as the offset the threshold that the fewest decisions contradict. It also reads the threshold after a low and after a high bit, which go into parameters_sources.json but not into the model.

| corner | offset_v | after a low bit | after a high bit | decisions contradicting, of 98 | decisions mixed from |
|---|---|---|---|---|---|
| tt | -12.5 uV | -100.0 uV | +87.5 uV | 8 | -100 to +75 uV |
| ss_cold | +137.5 uV | +112.5 uV | +143.8 uV | 9 | -200 to +150 uV |
| ff_hot | -12.5 uV | -212.5 uV | +218.7 uV | 17 | -200 to +225 uV |

Each row is one `signoff sim sweeps/modulator_sweeps.toml model_parameters` run at its corner (schematic comparator, no mismatch); the last column runs from the lowest level decided high to the highest decided low.

The band is about half a millivolt wide, against the comparator's 0.37 to 0.87 mV of input noise (notes/comparator-balance-noise.md), which the model adds to each decision. In the loop the memory acts on the quantizer's input, so the noise transfer function shapes it like the quantization error.
