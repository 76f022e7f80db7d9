*ng_script
.control
* Nodesets can only be given when a netlist is read, so the expanded netlist is written out and read again with
* the last operating point as nodesets. The code bits and the ladder nodes are left out, because they change
* with the code. The listing drops the temperature, which is put back. The bench writes the operating point
* again after this, and its measurement checks that the reloaded netlist gives the same one.
wrnodev guess.txt
listing r > expanded.sp
shell sh -c "echo .temp $temp > nodeset.inc; grep -v -E 'xcdn[ab][._][nm]([0-7]|t)\)|[.(](bn|f)[0-7]s?\)' guess.txt | sed -n -e 's/^.ic /.nodeset /p' >> nodeset.inc"
shell sh -c "sed -e 1rnodeset.inc -e /^.control/,/^.endc/d -e /^.options.noopiter/d expanded.sp > warm.sp"
source warm.sp
.endc
.end
