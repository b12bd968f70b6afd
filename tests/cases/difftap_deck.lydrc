<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>#
# layers
base = polygons(65, 44)
tap = base.and(polygons(65, 20))
psdm = polygons(94, 20)
nwell = polygons(1, 1)
nwell = polygons(64, 20)
uhvi = polygons(74, 22)
unused = polygons(81, 1)

# rules
# tap.output("difftap.11", "a comment names the rule")
tap.separation(nwell, 0.13).output("difftap.1", "difftap.1 : a neighbouring rule")
tap.not(uhvi).and(psdm).separation(nwell, 0.13, euclidian).output(&quot;difftap.11&quot;, &quot;difftap.11 : p+tap &lt; 0.13um from nwell&quot;)
nwell = polygons(2, 2)
</text>
</klayout-macro>
