# Idle node above VCP once the steering gap was gone

With make-before-break drivers in cp, the error at the window's bottom stayed at -11 to -14 ps
at tt and -26 to -31 ps at ss_hot (pdcp bench, nominal devices, schematic), while the lock point
and the top came within 3 ps. A rerun of the transient with the pump's nodes saved showed the
idle node 13 to 17 mV above VCP at the bottom. Each time a steering pair moves its current from
the idle node to VCP, the switches' common node (nsrc or nsnk) follows by that offset, and its
charge is taken from VCP. With about 8 fF on the two nodes that is 0.13 fC a cycle, which is
20 ps at the 7 uA of band 11 at ss_hot.

The offset was the five-transistor follower's own. Its diode side sits near VDD less a PMOS
source-gate voltage (about 0.72 V), while its output sits at VCP (0.45 to 0.72 V), and in weak
inversion the pair's DIBL and the loads' output conductance turn that difference into an offset
that falls from 13 mV at VCP = 0.45 V to about zero at 0.75 V (band 11, ss_hot, DC sweep of cp
alone). Longer devices only trimmed it:

| pair L / load L | offset at VCP 0.45 V | offset at 0.60 V |
|---|---|---|
| 0.5 / 1 um (as built) | 20.0 mV | 12.7 mV |
| 2 / 2 um | 13.2 mV | 7.2 mV |
| 4 / 4 um | 9.7 mV | 4.0 mV |

Narrow, long loads that lower the diode node ran out of headroom in band 00.

The fix tried here was a second stage. The pair now drives a PMOS output device (MI6) with a current sink
(MI7, Icp/2 like the tail), and MI6 carries the diode's current density, so its gate, the pair's
other drain, sits at the diode's voltage. The offset is under 1 mV from 0.45 to 0.75 V in bands
00 and 11. The pair's input sides swap, so the feedback goes to MI1.

The second stage brought its own failure at ff_cold, at the window's top (band 00, 150 uA). The
switches' gate edges kick the idle node by about 60 mV at turn-on, and with a 5 um square Miller
capacitor the buffer slewed back so slowly that the idle node was still 24 mV below VCP at the
next turn-on. The error there was +23 ps. The kick is set by the idle node's capacitance and the
recovery by the compensation, so both were enlarged:

| CI / CC (MIM squares) | error at ff_cold's top |
|---|---|
| 8 / 5 um | +23.1 ps |
| 8 / 10 um | +10.1 ps |
| 8 / 14 um | +5.2 ps |
| 12 / 10 um | +4.6 ps |
| 16 / 14 um | +1.1 ps |

The two-stage buffer was later taken out again, because it rang at about 30 MHz in the closed
loop (note "Two-stage idle buffer rang with the loop"). The cell now has the five-transistor
follower at L = 2 um, with the offset of the table above.

The runs are pump_pdcp_v4_ss_hot to v9 (offset) and v11 to v15 at ff_cold
(compensation). They ran on scratch copies of the cp schematic, and none of them is the cell
as committed. The DC sweeps came from scratch decks that are not kept in the repository.
