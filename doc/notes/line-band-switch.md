# Band unit loaded only in part

With a 1 um NMOS switch in front of each 55 fF MIM unit, one unit added only about 40% to the cell delay, although the unit was as large as the output node's own capacitance. The NMOS switch passes the rising edge poorly: near mid-rail its gate overdrive is small and its on-resistance times Cu is comparable to the edge. We widened the switch to 4 um in four fingers, which brought band 01 to about twice band 00 with an 8 um by 8 um unit.

The figures here come from schematic simulations in scratch testbenches, which are not kept in the repository.
