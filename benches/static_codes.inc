* trim codes, static, for the benches without the logic
.include codes.inc
xcode_s ctl_s0 ctl_s1 ctl_s2 ctl_s3 code word={ctl_s}
xcode_f ctl_f0 ctl_f1 ctl_f2 ctl_f3 code word={ctl_f}
