Hand runs of the buffer disagreed with signoff
==============================================

A copy of the run deck that ``signoff sim`` wrote for the buffer bench,
run by hand with ngspice in another folder, gave a duty cycle of 51.16 % at
ff_cold where signoff had printed 52.54 %, and 52.69 % against 52.98 % at
tt.

Cause: signoff starts ngspice with its own start-up file, which selects the
hsa compatibility mode for SKY130 along with ng_nomodcheck, norefvalue and
numdgt=10. A hand run without that file uses ngspice's default mode, in
which the kit's models give different results.

Fix: every scratch folder used for the buffer holds a start-up file with
the same lines, and the hand runs then match signoff to the printed digit.
