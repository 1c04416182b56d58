Derated timing warnings were not read
=====================================

The flow's derated timing runs check_setup before it reports slack, but the
flow bench read only the slack and release lines of the log. OpenSTA lists an
unconstrained endpoint, an unclocked register or a missing input delay as a
warning and leaves those paths out of the worst slack, so a constraint file
that missed a port would still have given a positive slack. The derated logs
of the clean-clone CI run at 6d4aac8 hold no warning, so no figure was wrong.

Fix: the flow bench fails on any warning in a derated timing log, and a test
adds an unconstrained endpoint and an unclocked register to otherwise good
logs.
