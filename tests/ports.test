package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/ports
source $root/scripts/ports.tcl

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc case {name} {
    global cases
    slurp $cases/$name
}

set supplies {dvdd dvss}

# subcircuit

test ports-1.1 {continuation lines and capitals in the netlist} -body {
    ports::subckt_ports [case continued.spice] flutia_seq
} -result {clk pd por_n rst fast ready dvdd dvss}

test ports-1.2 {comment lines inside the card, inline comments, parameters and a capitalised name} -body {
    ports::subckt_ports [case commented.spice] flutia_seq
} -result {clk pd por_n rst fast ready dvdd dvss}

test ports-1.3 {a netlist without the cell fails} -body {
    ports::subckt_ports [case inputs_swapped.spice] flutia_other
} -returnCodes error -result {no subcircuit flutia_other in the netlist}

test ports-1.4 {a cell whose name only starts with the one sought is passed over} -body {
    ports::subckt_ports [case other.spice] flutia
} -returnCodes error -result {no subcircuit flutia in the netlist}

# module

test ports-2.1 {the module's ports in order} -body {
    ports::module_ports [slurp $root/rtl/flutia_seq.sv] flutia_seq
} -result {clk pd por_n rst fast ready}

test ports-2.2 {a parameter list, ranges and a shared declaration} -body {
    ports::module_ports "module m #(parameter int W = (2 + 1)) (\n  input logic \[W-1:0\] a, b, // two\n  output y\n);" m
} -result {a b y}

test ports-2.3 {comment markers inside comments and strings, packed and unpacked ranges, a default} -body {
    ports::module_ports [case commented.sv] flutia_seq
} -result {clk pd por_n rst fast ready}

test ports-2.4 {nested ranges, a default with a comma and capitals} -body {
    ports::module_ports "module m (input logic \[W\[0\]:0\] A, output logic y = f(1, 2));" m
} -result {a y}

test ports-2.5 {a module without ports} -body {
    list [ports::module_ports "module m;" m] [ports::module_ports "module automatic m ( );" m]
} -result {{} {}}

test ports-2.6 {an entry without a name fails} -body {
    ports::module_ports "module m (input logic \[1:0\], output y);" m
} -returnCodes error -result {unreadable port entry in module m: input logic [1:0]}

test ports-2.7 {an unterminated block comment fails} -body {
    ports::module_ports "module m (a /* b);" m
} -returnCodes error -result {unterminated block comment}

test ports-2.8 {an unclosed port list fails} -body {
    ports::module_ports "module m (a, b;" m
} -returnCodes error -result {unbalanced brackets}

test ports-2.9 {a header with neither ports nor a semicolon fails} -body {
    ports::module_ports "module m input a;" m
} -returnCodes error -result {module m has no port list}

# comparison

test ports-3.1 {the interface cell and the RTL agree} -body {
    ports::problems [slurp $root/spice/flutia_seq.spice] [slurp $root/rtl/flutia_seq.sv] flutia_seq flutia_seq $supplies
} -result {}

test ports-3.2 {matching ports, continuation line and supplies} -body {
    ports::problems [case match.spice] [case module.sv] flutia_seq flutia_seq $supplies
} -result {}

test ports-3.3 {supplies in capitals are left out} -body {
    ports::problems [case continued.spice] [case module.sv] flutia_seq flutia_seq $supplies
} -result {}

test ports-3.4 {two outputs swapped} -body {
    ports::problems [case outputs_swapped.spice] [case module.sv] flutia_seq flutia_seq $supplies
} -result {{subcircuit flutia_seq has signal ports {clk pd por_n rst ready fast}, module flutia_seq has {clk pd por_n rst fast ready}}}

test ports-3.5 {two inputs swapped} -body {
    ports::problems [case inputs_swapped.spice] [slurp $root/rtl/flutia_seq.sv] flutia_seq flutia_seq $supplies
} -result {{subcircuit flutia_seq has signal ports {clk por_n pd rst fast ready}, module flutia_seq has {clk pd por_n rst fast ready}}}

test ports-3.6 {a port missing} -body {
    llength [ports::problems [case short.spice] [case module.sv] flutia_seq flutia_seq $supplies]
} -result 1

test ports-3.7 {a dropped input} -body {
    ports::problems [case dropped.spice] [slurp $root/rtl/flutia_seq.sv] flutia_seq flutia_seq $supplies
} -match glob -result {{subcircuit flutia_seq has signal ports {clk pd rst fast ready}, *}}

test ports-3.8 {no subcircuit of that name} -body {
    ports::problems [case other.spice] [case module.sv] flutia_seq flutia_seq $supplies
} -returnCodes error -result {no subcircuit flutia_seq in the netlist}

test ports-3.9 {no module of that name} -body {
    ports::problems [case match.spice] [case module.sv] flutia_seq flutia_seq_core $supplies
} -returnCodes error -result {no module flutia_seq_core in the source}

test ports-3.10 {a module without ports against a cell of supplies alone} -body {
    ports::problems ".subckt m dvdd dvss\n.ends" "module m;\nendmodule" m m $supplies
} -result {}

cleanupTests
