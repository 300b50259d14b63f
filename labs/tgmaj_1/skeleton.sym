# tgmaj_1 lab skeleton: the four devices of the reference, placed, nothing wired.
# Two transmission gates share COUT: the HN column turns on the A nfet and the CIN pfet,
# the H column the CIN nfet and the A pfet, so A and CIN swap ends between the strips.
# Columns 0-1 are left free for wires crossing the gate-contact band.
# Keep the devices; write the wiring in tgmaj_1.route.
cell gatelabs__tgmaj_1
template unithd
pins A:in CIN:in H:in HN:in COUT:out
strip n w=0.52 : . . A HN COUT H CIN
strip p w=0.64 : . . CIN HN COUT H A
