* The operating point of this ring does not converge from a cold guess. A deck that starts
* in hold should set the held state as .ic: n0 high, n1 low, and n2 to n7 alternating.
.subckt dco stage_sel0 stage_sel1 stage_sel2 ring_en0 ring_en1 ring_en2 ring_en3 ring_en4 ring_en5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ref hold dco_clk vdco vss

* rings
xring0 n0 n1 n2 n3 n4 n5 n6 n7 ring_en0 vdco vss dco_ring
xring1 n0 n1 n2 n3 n4 n5 n6 n7 ring_en1 vdco vss dco_ring
xring2 n0 n1 n2 n3 n4 n5 n6 n7 ring_en2 vdco vss dco_ring
xring3 n0 n1 n2 n3 n4 n5 n6 n7 ring_en3 vdco vss dco_ring
xring4 n0 n1 n2 n3 n4 n5 n6 n7 ring_en4 vdco vss dco_ring
xring5 n0 n1 n2 n3 n4 n5 n6 n7 ring_en5 vdco vss dco_ring

* feedback select and start
* The six rings share one feedback mux. Their first stages all sit on n0, so six
* private muxes would carry the same waveform in parallel at six times the device count.
xmux n3 n5 n7 n0 sel3 sel5 sel7 sel3_b sel5_b sel7_b vdco vss dco_mux
xgate ref hold stage_sel0 stage_sel1 stage_sel2 sel3 sel5 sel7 sel3_b sel5_b sel7_b n0 vdco vss dco_gate

* fine banks, one on each stage node
xcode fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 vdco vss dco_code
* The leg current is 1.22 times higher at five and seven stages than at three. Every
* setting's fine range must span 2.2 of its own ring steps, and at seven and three stages that
* takes 2.1 and 1.8 times the leg current of the first cut as well as the wider slice switches.
xbias bias_n bias_p stage_sel0 stage_sel2 vdco vss dco_bias
xfine1 n0 n1 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine2 n1 n2 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine3 n2 n3 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine4 n3 n4 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine5 n4 n5 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine6 n5 n6 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine
xfine7 n6 n7 fine_true0 fine_true1 fine_true2 fine_true3 fine_true4 fine_true5 fine_true6 fine_true7
+ fine_bar0 fine_bar1 fine_bar2 fine_bar3 fine_bar4 fine_bar5 fine_bar6 fine_bar7 bias_n bias_p vdco vss dco_fine

* output tap
xtap n1 dco_clk vdco vss dco_tap

* estimated wire, stage nodes across six rings, the bank and the mux
cwire_n0 n0 vss 15f
cwire_n1 n1 vss 18f
cwire_n2 n2 vss 15f
cwire_n3 n3 vss 18f
cwire_n4 n4 vss 15f
cwire_n5 n5 vss 18f
cwire_n6 n6 vss 15f
cwire_n7 n7 vss 18f

* estimated wire, bias lines to seven banks
cwire_bias_n bias_n vss 20f
cwire_bias_p bias_p vss 20f

* estimated wire, code lines to seven banks
cwire_true0 fine_true0 vss 12f
cwire_true1 fine_true1 vss 12f
cwire_true2 fine_true2 vss 12f
cwire_true3 fine_true3 vss 12f
cwire_true4 fine_true4 vss 12f
cwire_true5 fine_true5 vss 12f
cwire_true6 fine_true6 vss 12f
cwire_true7 fine_true7 vss 12f
cwire_bar0 fine_bar0 vss 12f
cwire_bar1 fine_bar1 vss 12f
cwire_bar2 fine_bar2 vss 12f
cwire_bar3 fine_bar3 vss 12f
cwire_bar4 fine_bar4 vss 12f
cwire_bar5 fine_bar5 vss 12f
cwire_bar6 fine_bar6 vss 12f
cwire_bar7 fine_bar7 vss 12f

* estimated wire, ring enables and selects across the array
cwire_en0 ring_en0 vss 8f
cwire_en1 ring_en1 vss 8f
cwire_en2 ring_en2 vss 8f
cwire_en3 ring_en3 vss 8f
cwire_en4 ring_en4 vss 8f
cwire_en5 ring_en5 vss 8f
cwire_sel3 sel3 vss 5f
cwire_sel5 sel5 vss 5f
cwire_sel7 sel7 vss 5f
cwire_sel3_b sel3_b vss 5f
cwire_sel5_b sel5_b vss 5f
cwire_sel7_b sel7_b vss 5f
.ends dco
