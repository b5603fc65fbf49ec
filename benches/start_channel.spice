* the operating point's start for a bench of tia_channel (instance xdut, M2's gate on node gate):
* near the bias of the electrode, M2's gate and the booster's drain. From a start with only the
* electrode set, mismatch samples of the loop and bias benches lost their operating point (the
* booster pulling M2's gate under the floor with the electrode high); with these three nodes every
* sample of a 30-sample run converged in gmin stepping

.nodeset v(elec)=0.65 v(gate)=1.45 v(xdut.xinput_booster_drain)=0.8
