Metal4 columns end to end
=========================

The first build with the Metal4 columns placed near their nets' terminals failed the kit's DRC once (M4.b, 0.2 um at x 23.8 um), where one column ended 0.2 um below the start of another, 0.05 um to its side.

The script kept columns apart only where their lengths overlapped within 0.5 um, and the Via3 landings at the ends add 0.15 um each way. A column now keeps clear of every other column and capacitor stub whose length comes within 1 um of its own.
