* slicer
.subckt slicer inp inm ck trim0 trim1 trim2 trim3 trim4 trim5 cal q qb vdd vss
.ends slicer
