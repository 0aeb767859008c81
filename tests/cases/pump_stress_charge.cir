* charge-run circuit for the detector's stress figure
vdd vdd 0 1.8
vss vss 0 0
xpfd ref div enpfd up upb dn dnb wide vdd vss pfd
.end
