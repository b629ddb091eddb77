# ----------------------------------------------------------------------
# nodeset.awk    A deck again, with its operating point as nodesets
# ----------------------------------------------------------------------
# awk -f nodeset.awk NODES DECK writes nodeset.sp, which is DECK with a
# .nodeset line before its .end for the nodes of NODES, the .ic lines
# that wrnodev writes. ngspice spends time on every nodeset in every
# iteration that holds them, so only the nodes that Newton cannot find
# alone are kept. Left out are the nodes inside a device or a kit
# resistor, the unnamed nets of an extraction and the taps of resistor
# strings (named rNAME_N, as r6p0_1 or rx2p_17), which lie on resistors
# between kept nodes. Every node within 0.2 V of a rail is left out as
# well. Those are the supply, the input and the select lines and their
# logic, which the deck moves between analyses, and a nodeset at the old
# rail keeps Newton from converging.

BEGIN {
  output = "nodeset.sp"
  margin = 0.2
  supply = 0; count = 0; ended = 0
}

# ----------------------------------------------------------------------
# Node voltages
# ----------------------------------------------------------------------
FNR == NR {
  if ($1 == ".ic" && $3 == "=") {
    if ($2 == "v(vdd)")
      supply = $4 + 0
    else if ($2 !~ /#|rb\)$|net_|\.r[a-z0-9]*_[0-9]+\)$/)
      voltage[$2] = $4 + 0
  }
  next
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
tolower($0) ~ /^\.end[ \t]*$/ && !ended {
  if (supply <= 0) {
    print "nodeset.awk: no supply voltage v(vdd) in " ARGV[1] > "/dev/stderr"
    exit 1
  }
  for (node in voltage)
    if (voltage[node] > margin && voltage[node] < supply - margin) {
      print ".nodeset " node "=" voltage[node] > output
      count++
    }
  ended = 1
}
{ print > output }

END {
  if (!ended || count == 0) {
    print "nodeset.awk: " ARGV[2] " has no .end line or " ARGV[1] " no node to hold" > "/dev/stderr"
    exit 1
  }
}
