# written by make offset-record from the signoff run in build/signoff/colbuf16x12, with HEAD at commit 9587dcb
split_mv     {}
split_where  {not measured at every corner temperature}
mean_mv      1.01074255
sigma_mv     15.806945816911572
samples      40
