DDA pairs via1 on narrow source and drain strips
================================================

The generated pfet_01v8_lvt puts a metal1 strip of 0.23 um on each source and drain, narrower than a via1 of
0.26 um. Vias dropped straight onto the strips gave 7296 markers of via.5a (metal1 overlap of via1) in the DRC
that the layout script runs in Magic. Each via on a strip now has its own metal1 pad of 0.26 by 0.32 um, and the
script's DRC found no error.
