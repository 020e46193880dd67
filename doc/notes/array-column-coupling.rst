Coupling between the array's columns
====================================

The first drawn array put one group to a column in the order Cint_p, Cint_n, Ch_p, Ch_n, Ch_n, Ch_p, Cint_n, Cint_p, twice, with every column's units joined by a TopMetal1 strip. DRC and LVS were clean, but every neighbour pair of columns belonged to opposite sides, and the 2 um thick strips 2 um apart coupled them: the extracted array held 23.5 fF between half_in_p and half_in_n, 14.5 fF between half_in_p and sump and 16.3 fF between the two Ch bottom plates (ratio testbench, tt).

Blocks of one side between vss dummy columns (Cint and Ch alternating within a block) took the coupling across the sides below 1 fF, but then each Cint column lay beside a Ch column of its own side, with 27.5 fF between sumn and half_in_p and 30.6 fF between outp and half_out_p. In a one-plane accumulate Ch floats, and that pair of couplings carries charge from outp to sumn through it. Solving the two floating nodes with the extracted values gave 8.8 fF added to Cint's 382 fF, 2.3% of the full scale, or about 0.37 LSB of the gain row.

Each group now stands in two pairs of columns, every pair between vss dummy columns (25 columns in all). The couplings that reach Cint through the floating Ch fell to 5.7 and 4.7 fF on the array of commit afc875b, which add 0.3 fF (0.08%) to Cint by the same calculation, and each group has the same coupling to its own neighbour column, so the ratios stay equal. The first order's dummies at the bus ends of the Ch columns were also left floating, with their plates shorted but tied to nothing; every dummy now has a neck to the vss ring.
