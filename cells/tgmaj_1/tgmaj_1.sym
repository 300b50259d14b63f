# tgmaj_1: TG carry of the hybrid adder, COUT = A.HN + CIN.H (COUT = H ? CIN : A).
# Two transmission gates sharing COUT; the HN column turns on the A nfet and the CIN pfet,
# the H column the CIN nfet and the A pfet, so A and CIN swap ends between the strips and
# all three diffusion nets have to cross the gate-contact band. Next to the H and HN pin
# contacts (whose met1 via landings are kept free) nothing can cross it, so the devices sit
# two columns to the right, leaving columns 0-1 free for crossings on the left; column 7
# is free on the right.
# Full swing, but not restoring: COUT is driven through the TGs by A or CIN.
cell gatelabs__tgmaj_1
template unithd
pins A:in CIN:in H:in HN:in COUT:out
strip n w=0.52 : . . A HN COUT H CIN
strip p w=0.64 : . . CIN HN COUT H A
