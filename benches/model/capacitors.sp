capacitors: every MIM capacitor of both integrators, each side alone, from a small AC analysis
* The instance lines are read from spice/integrator1.spice and
* spice/integrator2.spice and written in below with their first plate on a
* 1 V AC source and the second on ground, so that a change of W or L there
* moves these figures. Each capacitance is the source's reactive current
* over 2 pi f. The bottom-plate and wire loads beside them are not part of
* the coefficients and are left out.
Vcs1p cs1p 0 DC 0 AC 1
Vcs1n cs1n 0 DC 0 AC 1
Vci1p ci1p 0 DC 0 AC 1
Vci1n ci1n 0 DC 0 AC 1
Vcs2p cs2p 0 DC 0 AC 1
Vcs2n cs2n 0 DC 0 AC 1
Vci2p ci2p 0 DC 0 AC 1
Vci2n ci2n 0 DC 0 AC 1
Vcf2p cf2p 0 DC 0 AC 1
Vcf2n cf2n 0 DC 0 AC 1

* instances from the integrator files

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
foreach name cs1p cs1n ci1p ci1n cs2p cs2n ci2p ci2n cf2p cf2n
  let c = abs(imag(i(v$name)))/(2*pi*frequency)
  echo "{$name}_f = $&c"
end
.endc
.end
