Switch skew with out near 1 V
=============================

Once the bench load was the real oscillator input mirror, out sat at 0.91 to
1.07 V instead of the 0.6 to 0.9 V first assumed. With the detector output
stage copied as the driver, the proportional_pump bench at ss_hot gave a
skew of 17 to 31 ps and a charge mismatch of -6.3 % at iosc = 0.81 mA.

Cause: the pmos switches turn on at about out minus |Vt| on upb and the nmos
switches at about out plus Vt on dn, so a high out moves both thresholds
up. The up pulse then started late and ended late. The pmos switches, at
13/0.35 um, also had four times the gate area that the nmos switches put
on dn.

Fix: the nmos switches are nfet_01v8_lvt and the pmos switches are 8/0.35
um. Over iosc = 0.45 to 0.81 mA the skew is then -8.5 to 10 ps at tt,
ss_hot and ff_cold. A trial with 16/0.3 um nmos switches, to equalise the
gate load instead, gave -30 to -50 ps and a 17 % mismatch at ss_hot and
was dropped.

Not met: at ss with vdd = 1.71 V and -40 C the skew is -23 ps (signoff sim
--corner ss_hot --at temp=-40), and at ff with vdd = 1.71 V and 125 C it is
11 ps (signoff sim --corner ff_cold --at temp=125 --at vdd=1.71). Both
come from out sitting above mid-supply, which the oscillator input sets.
