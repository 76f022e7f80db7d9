*ng_script
.control
* Nodesets can only be given when a netlist is read, so the expanded netlist is written out and read again with
* the last operating point as nodesets. The code bits, the ladder nodes and the nodes of the switched loads
* are left out, because they change with the code, and so is the inner node of every poly resistor. A resistor
* is linear and needs no guess, and a held inner node of a switched load's resistor sent most codes above 128
* back to gmin stepping at ss_hot. The listing drops the temperature, which is put back. The bench writes the
* operating point again after this, and its measurement checks that the reloaded netlist gives the same one.
* The benches solve with KLU (see the bench fixture), which cannot give a nodeset to a node with no diagonal
* entry, so the nodes held to ground by a voltage source, which need no guess, are left out as well; such a
* node left in stops the run with KLU's warning and no data. With the 447 nodesets of the sweep on about
* 6700 equations, Sparse 1.3 spent 0.30 s a Newton step in the nodeset loads, KLU 0.14 s.
wrnodev guess.txt
listing r > expanded.sp

* nodes left out
* ngspice strips backslashes from a shell line, so a literal parenthesis is written as [)]. The count of each
* group goes to warm_left.dat, because a renamed node would only slow every code down and nothing else would
* show it.
shell sh -c "echo 'xcdn[ab][._][nm]([0-7]|t)[)]' > ladder.pat; echo '[.(](bn|f)[0-7]s?[)]' > bits.pat; echo '[.](dl|ml|rl)[pn][4-7][)]' > loads.pat; echo '[.]rb[)]' > resistors.pat"
shell sh -c "echo ' ladder_nodes code_bits switched_loads resistor_nodes' > warm_left.dat; (grep -c -E -f ladder.pat guess.txt; grep -c -E -f bits.pat guess.txt; grep -c -E -f loads.pat guess.txt; grep -c -E -f resistors.pat guess.txt) | paste -s -d ' ' | sed -e 's/^/ /' >> warm_left.dat"

* reload
shell sh -c "grep -E '^v[^ ]* [^ ]+ 0 |^b[^ ]* [^ ]+ 0 v=' expanded.sp | cut -d ' ' -f 2 | sed -e 's/.*/v(&)/' > held.txt"
shell sh -c "echo .temp $temp > nodeset.inc; grep -v -E -f ladder.pat -f bits.pat -f loads.pat -f resistors.pat guess.txt | grep -v -F -f held.txt | sed -n -e 's/^.ic /.nodeset /p' >> nodeset.inc"
shell sh -c "sed -e 1rnodeset.inc -e /^.control/,/^.endc/d -e /^.options.noopiter/d expanded.sp > warm.sp"
source warm.sp
.endc
.end
