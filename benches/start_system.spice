* the operating point's start for a bench of tia_system (instance xsystem): near the bias of the
* electrode, M2's gate and the booster's drain, as for tia_channel. Without it the operating point
* of the system bench failed at ss, 3.0 V, 0 C with bcs passives, the transient fallback too

.nodeset v(elec)=0.65 v(xsystem.gate)=1.4 v(xsystem.xchannel.xinput_booster_drain)=0.8
