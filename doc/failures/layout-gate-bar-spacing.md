# Gate bars crowded the finger columns

The first drawing joined each transistor's gate contacts with a metal1 bar grown 60 nm past the contact pads, and its via1 on every source and drain column grew the column's metal1 by 90 nm on all sides. The bar then came within 0.10 to 0.13 um of the columns' ends, and the join inside the guard ring within 0.125 um of the outermost column's via, against the 0.14 um metal1 spacing. KLayout counted 1088 spacing errors and Magic 5604.

The bars are now 0.14 um tall about the pads' centre line, the column vias grow their metal1 only along the column, and the join sits 0.2 um outside the outermost column's contact. Both decks pass metal1 spacing.
