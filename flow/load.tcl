# One corner loaded at a time, as sign-off judges it: the corner's Liberty, the routed
# database, its extracted parasitics and the committed constraints with the built tree.
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
