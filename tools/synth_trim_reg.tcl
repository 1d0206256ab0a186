yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
    error "liberty file not found: $liberty"
}

# cells marked dont_use in the liberty file
set handle [open $liberty]
set text [read $handle]
close $handle
set dont_use {}
set cell ""
foreach line [split $text "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> name]} {
        set cell $name
    } elseif {$cell ne "" && [regexp {^\s*dont_use\s*:\s*true} $line]} {
        lappend dont_use $cell
    }
}

read_liberty -lib $liberty
read_verilog -sv rtl/trim_reg.sv
hierarchy -check -top trim_reg
synth -flatten -top trim_reg

# flops first, then logic
set dont_use_args {}
foreach name $dont_use {
    lappend dont_use_args -dont_use $name
}
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
select -assert-none {t:$*}
foreach name $dont_use {
    select -assert-none t:$name
}

tee -o build/trim_reg_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/trim_reg.v
