* wells_trivial: written by hand for tests/test_wells.py, a divider whose middle net has a well
.subckt wells_trivial TOP VSS
R1 TOP w 1k
R2 w VSS 1k
.ends wells_trivial
