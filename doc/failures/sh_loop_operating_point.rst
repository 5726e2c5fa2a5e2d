Loop operating point behind the header
======================================

The sample-and-hold loop bench first failed its operating point at every load at the typical corner. The start-up nodes were nodeset as in the reference's loop bench, but the reference's rail, the header's middle node, the pin and the hold capacitor were not. Nodesets at those four nodes from the settled transient mended the typical and fast corners.

The slow corner still failed, also with the header's cascode string nodeset. The switch's gate there sat at -1.2 V instead of 0 V, because the behavioural source's level was written as a brace expression in front of a function, which ngspice read as 1 - closed times the level. The open case of the earlier runs had the gate at 1 V instead of its off level.

The switch drive is written with parentheses, and every corner then converges. The string's nodesets were kept, and are not compared, because at -40 C its diodes carry femtoamperes and its DC point rests on the solver's gmin.
