<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <interpreter>dsl</interpreter>
 <text>
# excerpt in the form of a KLayout DRC deck, written for the rule table's tests
diff = input(65, 20)
tap = input(65, 44)
nwell = input(64, 20)
hvi = input(75, 20)
nsdm = input(93, 44)
psdm = input(94, 20)

if FEOL
hvi.and(nwell).separation(diff, 0.43, euclidian).output("hvdifftap.18", "hvdifftap.18 : min. hvnwell spacing to n+diff : 0.43um")
hvi.and(diff).not(nwell).separation(nwell, 0.43.um, euclidian).output("hvdifftap.24", "hvdifftap.24 : min. hv n+diff spacing to nwell : 0.43um")
diff.and(hvi).width(0.29, euclidian).output("hvdifftap.14", "hvdifftap.14 : min. diff inside hvi width : 0.29um")
diff.and(hvi).isolated(0.3, euclidian).output("hvdifftap.15a", "hvdifftap.15a : min. diff inside hvi spacing : 0.3um")
diff.and(hvi).and(nsdm).separation(diff.and(hvi).and(psdm), 0.37, euclidian).polygons.without_area(0).output("hvdifftap.15b", "hvdifftap.15b : n+diff to p+diff inside hvi : 0.37um")
hvi.and(nwell).enclosing(diff, 0.33, euclidian).output("hvdifftap.17", "hvdifftap.17 : min. hvnwell enclosure of p+diff : 0.33um")
hvi.and(tap).edges.not(tap.edges).output("hvdifftap.21", "hvdifftap.21 : tap must not straddle hvi")
hvi.enclosing(diff.or(tap), 0.18, euclidian).output("hvdifftap.22", "hvdifftap.22 : min. hvi enclosure of diff or tap : 0.18um")
# hvi.separation(diff, 0.5).output("hvdifftap.30", "a comment, not a statement")
end
 </text>
</klayout-macro>
