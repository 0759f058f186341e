package ifneeded todamp 0.1 [list apply {{dir} {
    foreach file {json numeric options kit spec sizes drawn square ratios netlist corners tables estimate refine reference} {
        source [file join $dir $file.tcl]
    }
    package provide todamp 0.1
}} $dir]
