* junction: source and drain junction of one fin (doc/notes/junctions.md)
.param aj=9.18e-16 pj=68n
