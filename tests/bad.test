source [file join [file dirname [file normalize [info script]]] common.tcl]
package require todamp

set scratch [scratch_folder bad]
set bad [file join $root tests cases bad]
set spec [file join $root tests cases course_report.spec]
set sizes [file join $root tests cases netlist_known.json]
set cache [file join $scratch tables]

# The look-ups below read this table, which is swept once here so that no case writes the cache.
exec [info nameofexecutable] $tool tables --corner tt --device nmos --length 1 --cache $cache 2>@1

# SIGNOFF STAND-IN
# Refine must refuse its bad input before the first simulation. The signoff on PATH only logs
# its call into the scratch folder, so a call shows up as a changed file.
set signoffLog [file join $scratch signoff.log]
set standIn [file join $scratch stand-in]
write [file join $standIn signoff] "#!/bin/sh\necho \"\$*\" >> '$signoffLog'\nexit 2\n"
file attributes [file join $standIn signoff] -permissions 0755
set env(PATH) "$standIn:$env(PATH)"

# BAD INPUT, COMMAND BY COMMAND
# Each case names the arguments and the text that its one line on stderr must hold. In the
# arguments, BAD/ is the folder of the cases, OUT a path in an empty scratch folder, SPEC the
# course report's inputs and SIZES the known sizes of the netlist tests. A case must exit
# non-zero, print one line on stderr and nothing on stdout, and leave every file as it was.
set cases {
    size-missing        {size BAD/absent.spec}                  "spec: cannot read *BAD/absent.spec"
    size-empty          {size BAD/empty.spec}                   "spec: *BAD/empty.spec is empty"
    size-unknown-key    {size BAD/unknown_key.spec}             "BAD/unknown_key.spec line 12: unknown name 'lenght'"
    size-no-unit        {size BAD/no_unit.spec}                 "BAD/no_unit.spec line 5: cl of 10 F lies outside 10 fF to 10 nF"
    size-wrong-unit     {size BAD/wrong_unit.spec}              "BAD/wrong_unit.spec line 5: cl is not a number: '10pF'"
    size-slew-unit      {size BAD/slew_unit.spec}               "BAD/slew_unit.spec line 6: slew is not a number: '5V/us'"
    size-zero           {size BAD/zero.spec}                    "BAD/zero.spec line 8: vov must be positive: '0'"
    size-negative       {size BAD/negative.spec}                "BAD/negative.spec line 10: kp must be positive: '-60u'"
    size-kp-tiny        {size BAD/kp_tiny.spec}                 "BAD/kp_tiny.spec line 10: kp of 1 fA/V2 lies outside 1 uA/V2 to 1 mA/V2"
    size-cc-farad       {size BAD/cc_farad.spec}                "BAD/cc_farad.spec line 16: cc of 1 F lies outside 10 fF to 100 pF"
    size-json-is-spec   {size SPEC --json SPEC}                 "size: --json *course_report.spec is an input of the command"
    size-json-folder    {size SPEC --json OUTFOLDER}            "size: --json *OUTFOLDER is a folder, not a file"
    size-json-nowhere   {size SPEC --json OUT/absent/sizes.json} "size: --json *absent/sizes.json cannot be written"
    size-json-under-file {size SPEC --json SPEC/sizes.json}     "size: --json *course_report.spec/sizes.json cannot be written"
    size-json-twice     {size SPEC --json OUT/first.json --json OUT/second.json} "size: --json is given twice"
    size-json-empty     {size SPEC --json {}}                   "size: an empty value is given for --json"
    size-spec-empty     {size {}}                               "size: an empty path is given for SPEC"
    size-limits-empty   {size SPEC --limits {}}                 "size: an empty value is given for --limits"
    size-cache-twice    {size SPEC --cache OUT/one --cache OUT/two} "size: --cache is given twice"
    check-missing       {check-ratios BAD/absent.json}          "sizes: cannot read *BAD/absent.json"
    check-empty         {check-ratios BAD/empty.json}           "BAD/empty.json is not one valid JSON object: the JSON ends where a value was expected"
    check-duplicate     {check-ratios BAD/duplicate_width.json} "BAD/duplicate_width.json is not one valid JSON object: key \"w_um\" is given twice"
    check-short         {check-ratios BAD/short_length.json}    "BAD/short_length.json: the length of XM3 (sg13_hv_nmos), 0.05 um, lies below the kit's nmosHV_minL of 0.45 um"
    check-path-empty    {check-ratios {}}                       "check-ratios: an empty path is given for SIZES"
    check-devices-list  {check-ratios BAD/devices_list.json}    "BAD/devices_list.json: devices must be an object, not an array"
    netlist-missing     {netlist BAD/absent.json OUT}           "sizes: cannot read *BAD/absent.json"
    netlist-empty       {netlist BAD/empty.json OUT}            "BAD/empty.json is not one valid JSON object"
    netlist-duplicate   {netlist BAD/duplicate_width.json OUT}  "BAD/duplicate_width.json is not one valid JSON object: key \"w_um\" is given twice in one object at line 11"
    netlist-short       {netlist BAD/short_length.json OUT}     "BAD/short_length.json: the length of XM3 (sg13_hv_nmos), 0.05 um, lies below the kit's nmosHV_minL"
    netlist-unknown-key {netlist BAD/unknown_key.json OUT}      "BAD/unknown_key.json: devices.M8.m is not a key of the sizes file"
    netlist-wrong-unit  {netlist BAD/wrong_unit.json OUT}       "BAD/wrong_unit.json: devices.M8.w_um is not a number: '2.5u'"
    netlist-zero        {netlist BAD/zero.json OUT}             "BAD/zero.json: devices.M8.fingers must be positive: 0"
    netlist-negative    {netlist BAD/negative.json OUT}         "BAD/negative.json: devices.M8.w_um must be positive: -2.5"
    netlist-out-file    {netlist SIZES SPEC}                    "netlist: *course_report.spec is not a folder"
    netlist-out-is-input {netlist SIZES SIZES}                  "netlist: *netlist_known.json is an input of the command"
    netlist-out-under-file {netlist SIZES SPEC/cells}           "netlist: *course_report.spec/cells cannot be written"
    netlist-sizes-empty {netlist {} OUT}                        "netlist: an empty path is given for SIZES"
    netlist-out-empty   {netlist SIZES {}}                      "netlist: an empty path is given for DIRECTORY"
    netlist-devices-list {netlist BAD/devices_list.json OUT}    "BAD/devices_list.json: devices must be an object, not an array"
    netlist-device-list {netlist BAD/device_list.json OUT}      "BAD/device_list.json: devices.M8 must be an object, not an array"
    netlist-rz-list     {netlist BAD/rz_list.json OUT}          "BAD/rz_list.json: rz must be an object, not an array"
    netlist-bom-only    {netlist BAD/bom_only.json OUT}         "BAD/bom_only.json is not one valid JSON object: the JSON ends where a value was expected"
    netlist-bom-twice   {netlist BAD/bom_twice.json OUT}        "BAD/bom_twice.json is not one valid JSON object: a byte-order mark stands where a value was expected at line 1"
    lookup-narrow       {lookup nmos tt L=1u gm_id=1 id=5u}     "lookup: w of 0.03416 um for id = 5 uA lies below the kit's nmosHV_minW of 0.3 um"
    lookup-no-unit      {lookup nmos tt L=1 gm_id=15}           "tables: L of 1000000 um lies outside the tables of nmos"
    lookup-wrong-unit   {lookup nmos tt L=1uF gm_id=15}         "lookup: L must be a positive number, not '1uF'"
    lookup-zero         {lookup nmos tt L=1u gm_id=0}           "lookup: gm_id must be a positive number, not '0'"
    lookup-negative     {lookup nmos tt L=1u gm_id=-15}         "lookup: gm_id must be a positive number, not '-15'"
    lookup-unknown-key  {lookup nmos tt L=1u gm_id=15 vgs=1}    "lookup: cannot read 'vgs=1'"
    lookup-device       {lookup bjt tt L=1u gm_id=15}           "tables: unknown device 'bjt'"
    lookup-corner       {lookup nmos hot L=1u gm_id=15}         "no corner 'hot' in the specification"
    lookup-wide         {lookup nmos tt L=1u gm_id=15 id=493.5u} "lookup: w of 1000.1 um for id = 493.5 uA lies above the kit's nmosHV_maxW of 10 um in nmosHV_maxNG of 100 fingers (1000 um)"
    lookup-ampere       {lookup nmos tt L=1u gm_id=15 id=1}     "lookup: w of 2.0266e+06 um for id = 1e+06 uA lies above the kit's nmosHV_maxW"
    lookup-huge         {lookup nmos tt L=1u gm_id=15 id=1e30}  "lookup: w of * um for id = 1e+36 uA lies above the kit's nmosHV_maxW"
    lookup-limits-empty {lookup nmos tt L=1u gm_id=15 --limits {}} "lookup: an empty value is given for --limits"
    tables-cache-under-file {tables --length 1 --cache SPEC/tables} "tables: *course_report.spec/tables cannot be written"
    lookup-cache-under-file {lookup nmos tt L=1u gm_id=15 --cache SPEC/tables} "lookup: *course_report.spec/tables cannot be written"
    tables-zero         {tables --length 0}                     "--length takes lengths in um such as 0.5,1,2, not '0'"
    tables-negative     {tables --length -1}                    "--length takes lengths in um such as 0.5,1,2, not '-1'"
    tables-wrong-unit   {tables --length 1q}                    "--length takes lengths in um such as 0.5,1,2, not '1q'"
    tables-workers      {tables -j 0}                           "-j must be a whole number from 1 to 9999, not '0'"
    tables-octal        {tables -j 010}                         "-j must be a whole number from 1 to 9999, not '010'"
    tables-workers-past {tables -j 10000}                       "-j must be a whole number from 1 to 9999, not '10000'"
    tables-corner-empty {tables --corner {} -j 1}               "tables: an empty value is given for --corner"
    tables-corner-twice {tables --corner tt --corner ss_cold -j 1} "tables: --corner is given twice"
    tables-cache-empty  {tables --cache {} -j 1}                "tables: an empty value is given for --cache"
    refine-missing      {refine BAD/absent.spec}                "spec: cannot read *BAD/absent.spec"
    refine-empty        {refine BAD/empty.spec}                 "spec: *BAD/empty.spec is empty"
    refine-unknown-key  {refine BAD/unknown_key.spec}           "BAD/unknown_key.spec line 12: unknown name 'lenght'"
    refine-negative     {refine BAD/negative.spec}              "BAD/negative.spec line 10: kp must be positive: '-60u'"
    refine-json-is-spec {refine SPEC --json SPEC}               "refine: --json *course_report.spec is an input of the command"
    refine-json-nowhere {refine SPEC --json OUT/absent/sizes.json} "refine: --json *absent/sizes.json cannot be written"
    refine-work-under-file {refine SPEC --work SPEC/work}       "refine: *course_report.spec/work cannot be written"
    refine-iterations   {refine SPEC --iterations 0}            "--iterations must be a whole number from 1 to 9999, not '0'"
    refine-iterations-past {refine SPEC --iterations 10000 --work OUT/work} "--iterations must be a whole number from 1 to 9999, not '10000'"
    refine-iterations-twice {refine SPEC --iterations 2 --iterations 3 --work OUT/work} "refine: --iterations is given twice"
    refine-json-empty   {refine SPEC --json {} --work OUT/work} "refine: an empty value is given for --json"
    refine-json-twice   {refine SPEC --json OUT/first.json --json OUT/second.json --work OUT/work} "refine: --json is given twice"
    refine-spec-empty   {refine {} --work OUT/work}             "refine: an empty path is given for SPEC"
    refine-work-empty   {refine SPEC --work {}}                 "refine: an empty value is given for --work"
    refine-from-empty   {refine SPEC --from {} --work OUT/work} "refine: an empty value is given for --from"
    refine-from-no-current {refine SPEC --from BAD/no_tail_current.json --work OUT/work} "refine: --from *BAD/no_tail_current.json gives no current of M5 (devices.M5.id_ua)"
    refine-from-garbled {refine SPEC --from BAD/bom_twice.json --work OUT/work} "*BAD/bom_twice.json is not one valid JSON object"
    refine-from-list    {refine SPEC --from BAD/devices_list.json --work OUT/work} "*BAD/devices_list.json: devices must be an object, not an array"
}

# Every file under tests/cases and the scratch folder, with its size and modification time
proc snapshot {} {
    set found {}
    foreach folder [list [file join $::root tests cases] $::scratch] {
        foreach path [exec find $folder -print] {
            file stat $path status
            lappend found $path $status(size) $status(mtime)
        }
    }
    return $found
}

proc expand {arguments out} {
    set expanded {}
    foreach word $arguments {
        lappend expanded [string map [list BAD/ $::bad/ OUTFOLDER $out OUT $out SPEC $::spec SIZES $::sizes] $word]
    }
    return $expanded
}

set number 0
foreach {name arguments pattern} $cases {
    test bad-$name "bad input ($arguments) is refused in one line and changes nothing" -body {
        set out [file join $scratch out[incr number]]
        file mkdir $out
        set extra [expr {[lindex $arguments 0] in {tables lookup} && "--cache" ni $arguments ? [list --cache $cache] : {}}]
        set before [snapshot]
        set run [run_tool {*}[expand $arguments $out] {*}$extra]
        set after [snapshot]
        set wanted "todampsizer: *[string map [list BAD/ $bad/ OUTFOLDER $out] $pattern]"
        set problems {}
        if {[dict get $run code] == 0} {
            lappend problems "exit status 0"
        }
        if {[llength [split [dict get $run stderr] \n]] != 1} {
            lappend problems "stderr holds [llength [split [dict get $run stderr] \n]] lines"
        }
        if {![string match "$wanted*" [dict get $run stderr]]} {
            lappend problems "stderr is '[dict get $run stderr]'"
        }
        if {[dict get $run stdout] ne ""} {
            lappend problems "stdout is '[dict get $run stdout]'"
        }
        if {$before ne $after} {
            lappend problems "files changed"
        }
        join $problems ", "
    } -result {}
}

test bad-refine-no-simulation {no refused refine called signoff} -body {
    file exists $signoffLog
} -result 0

# JUST INSIDE THE LIMITS
test bad-lookup-widest {a width just inside the kit's widest device is given} -body {
    dict get [run_tool lookup nmos tt L=1u gm_id=15 id=493.4u --cache $cache] stdout
} -match glob -result "*\nw = 999.9 um for id = 493.4 uA"

# DEVICE NODES
# A FIFO made here stands for a device node. /dev/null is reached only through a link, so that
# a lost check would replace the link and not /dev/null itself.
set fifo [file join $scratch nodes node.fifo]
set null [file join $scratch nodes null]
file mkdir [file dirname $fifo]
exec mkfifo $fifo
file link -symbolic $null /dev/null

foreach {command arguments} [list size [list size $spec] refine [list refine $spec --work [file join $scratch nodes work]]] {
    foreach {node path kind} [list fifo $fifo FIFO null $null "character device"] {
        test bad-$command-json-$node "--json onto a $kind is refused and the node stays" -body {
            set run [run_tool {*}$arguments --json $path]
            list [dict get $run code] [dict get $run stderr] [dict get $run stdout] \
                [file type $path] [expr {$node eq "null" ? [file readlink $path] : ""}] \
                [lsort [glob -tails -directory [file join $scratch nodes] *]]
        } -result [list 1 "todampsizer: $command: --json $path is a $kind, not a regular file" {} \
            [expr {$node eq "null" ? "link" : "fifo"}] [expr {$node eq "null" ? "/dev/null" : ""}] {node.fifo null}]
    }
}

test bad-null-survives {/dev/null is still a character device} -body {
    file type /dev/null
} -result characterSpecial

# OUTPUT FOLDER OF THE NETLIST STEP
test bad-netlist-output-folder {an output folder holding a folder named like an output is refused} -body {
    set out [file join $scratch named]
    file mkdir [file join $out opamp.spice]
    set run [run_tool netlist $sizes $out]
    list [dict get $run code] [dict get $run stderr] [glob -tails -directory $out *] \
        [glob -nocomplain -directory [file join $out opamp.spice] *]
} -result [list 1 "todampsizer: netlist: [file join $scratch named opamp.spice] is a folder, not a file" \
    opamp.spice {}]

foreach name {opamp.devices.json opamp_core.spice} {
    test bad-netlist-input-as-$name "a sizes file in the output folder named $name is refused and kept" -body {
        set out [file join $scratch inside-$name]
        file mkdir $out
        file copy $sizes [file join $out $name]
        set run [run_tool netlist [file join $out $name] $out]
        list [dict get $run code] [dict get $run stderr] [glob -tails -directory $out *] \
            [expr {[slurp [file join $out $name]] eq [slurp $sizes]}]
    } -result [list 1 "todampsizer: netlist: [file join $scratch inside-$name $name] is an input of the command" \
        $name 1]
}

test bad-netlist-input-beside {a sizes file in the output folder under a name of its own is read} -body {
    set out [file join $scratch beside]
    file mkdir $out
    file copy [file join $root design opamp_sizes.json] [file join $out sizes.json]
    set run [run_tool netlist [file join $out sizes.json] $out]
    list [dict get $run code] [dict get $run stderr] [llength [glob -directory $out *]]
} -result {0 {} 7}

# MIRROR RATIOS OF THE NETLIST STEP
# pair_past.json is the design's sizes with M2 1.06 % wider than M1. It is written, with a
# warning that names the condition, and 0.94 % wider gives no warning.
test bad-netlist-ratio-past {a sizes file past a ratio of check-ratios is written with a warning naming it} -body {
    set out [file join $scratch ratio-past]
    set run [run_tool netlist [file join $bad pair_past.json] $out]
    set checked [run_tool check-ratios [file join $bad pair_past.json]]
    list [dict get $run code] [dict get $run stderr] [llength [glob -directory $out *]] \
        [dict get $checked code]
} -result [list 0 "todampsizer: warning: netlist: [file join $bad pair_past.json]: input pair (W/L)2 = 103.2,\
    (W/L)1 = 102.1 (+1.06 %), more than 1 % apart" 6 1]

test bad-netlist-ratio-inside {a sizes file inside the ratios of check-ratios is written without a warning} -body {
    set path [file join $scratch pair_inside.json]
    write $path [string map {"\"w_um\": 51.6," "\"w_um\": 51.54,"} [slurp [file join $bad pair_past.json]]]
    set run [run_tool netlist $path [file join $scratch ratio-inside]]
    list [dict get $run code] [dict get $run stderr] [dict get [run_tool check-ratios $path] code]
} -result {0 {} 0}

test bad-netlist-no-current {a sizes file without M5's current is written with a warning naming the tail mirror} -body {
    set run [run_tool netlist [file join $bad no_tail_current.json] [file join $scratch no-current]]
    list [dict get $run code] [dict get $run stderr]
} -result [list 0 "todampsizer: warning: netlist: [file join $bad no_tail_current.json]: the tail mirror is not\
    checked, because devices.M5.id_ua is missing"]

# LOOPS AND SEARCHES
test bad-bisect-bracket {a bisection whose bounds do not bracket the crossing is an error} -body {
    list [catch {::todamp::numeric::bisect {apply {{x} {expr {1e3 / $x}}}} 1e4 1e6 "the crossing"} message] $message
} -result {1 {the crossing lies outside 10000 to 1e+06}}

test bad-bisect-found {a bisection whose bounds bracket the crossing finds it} -body {
    format %.6g [::todamp::numeric::bisect {apply {{x} {expr {1e3 / $x}}}} 1 1e6 "the crossing"]
} -result 1000

test bad-fingers-bounded {a width that no finger count divides within the kit's count is refused} -body {
    list [catch {::todamp::drawn::fingers sg13_hv_pmos 1009.99} message] $message
} -result {1 {drawn: a width of 1009.99 um does not split into fingers of whole 10 nm steps within pmosHV_maxW and pmosHV_maxNG}}

# A look-up that fails for a reason other than the table's edge stops the search for the peak.
test bad-peak-error {an error inside the search for the pair's peak gm/ID is not stepped over} -body {
    set context [dict create config [file join $scratch absent.toml] cache $cache corners {tt {vdd 3.3}}]
    list [catch {::todamp::refine::peak $context pmos tt 0.5 1.5} message] $message
} -result [list 1 "corners: cannot read [file join $scratch absent.toml]"]

# OPTION PAIRS OF THE TOOLS
test bad-options-pairs {given options replace their defaults, the others keep theirs} -body {
    ::todamp::options::pairs {--b 3} {--a 1 --b 2}
} -result {--a 1 --b 3}

foreach {name arguments} {
    odd       {--a}
    unknown   {--c 1}
    empty     {--a {}}
} {
    test bad-options-$name "a misused option is refused ($name)" -body {
        list [catch {::todamp::options::pairs $arguments {--a 1 --b 2}} message options] \
            [dict get $options -errorcode]
    } -result {1 {TODAMP OPTIONS}}
}

file delete -force $scratch
cleanupTests
