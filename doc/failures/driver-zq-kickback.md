# ZQ comparator decisions wrong near balance

At ff the pull-down replica node sat 4.2 mV above VDDQ/2 (371.7 against 367.5 mV), yet the comparator reported it below in both chopper states. The driver bench showed it (`signoff sim signoff/kayem.toml driver --corner ff`, zq_decision_pd_node_chop0 = 0 and chop1 = 1).

The chopper used 2-fin transmission gates with nothing else on the comparator inputs. Each clock edge kicked the inputs by about 50 mV, and the node side, behind two switches, recovered differently from the reference side, behind one. That error belongs to the source, not to the comparator, so it swaps with the inputs and chopping does not remove it. The kickback also pumped the reference node, then a divider of 10 kohm a side with 100 fF, up by 1.8 mV.

The switches are now 8 fins, equal 10 fF capacitors sit on both comparator inputs, and the divider is 5 kohm a side with 100 fF. The bench changes chop and sel_pd just after a clock edge, which leaves 600 ps to settle. The same ff run now decides correctly with 3 mV between the inputs. The divider still stands about 1 mV high at 1.6 GHz clocking, which is 0.3 ohm at 3.5 mV per ohm.
