# Clock complements were skewed and the delayed phases too early

The first clock generator's complementary pairs crossed 275 ps apart, because the drivers rose much more slowly than they fell (Wp=5 at L=0.25 against Wn=2). The delayed phases lagged their main phases by only 0.59 ns, because the L=0.5 delay pair was too short.

Fix: drivers of Wn=2.5 and Wp=10, an L=1.3 delay pair and a minimum-size pair that sharpens the delayed edges. Skew is now 102 ps or less and the delayed phases lag by 1.43 to 2.13 ns over the corners (schematic, clock generator bench at 1.024 MHz with 300 fF loads).
