# Layout: tail mirror width

The first extraction of the VCO core did not match its schematic: xmt read W = 576 um in the layout against
384 um in the schematic. The tail row listed two of the four 96 um mirror devices as centre items and the
other two as left items, and the script mirrors every left item to the right, so six were drawn.

The pair row now lists the mirror devices once, as left items (mt_a and mt_b), and their mirror images
make the other two. The extraction then matched.
