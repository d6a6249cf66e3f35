# Straps missed the nulling resistors and Miller plates

The first LVS of the drawn amplifier (signoff lvs, layout against the schematic) found ccp, ccn, rzp and rzn each split in two: the top ends of both nulling resistors and the bottom plates of the Miller units touched nothing. The transistors and the CMFB capacitors matched.

layout/amp.tcl places every generated device by the lower-left corner of its outline and finds its terminals in the saved .mag, so it needs the same outline that Magic uses. The res_high_po and large cap_mim_m3_1 cells carry a checkpaint rectangle well outside their paint, which the script counted and Magic does not. Those cells landed up to 4 um off from where the script drew their straps. Fix: checkpaint is left out of the outline, and LVS then matched.
