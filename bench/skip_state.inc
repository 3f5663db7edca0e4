* skip-mode state, filled in from a settled run
.ic v(vout)=2.97
