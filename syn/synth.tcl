yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
file mkdir $out

# The whole logic, and the logic without its search for the whole-circuit decks that load their band.
proc build {name search} {
    global lib out
    design -reset

    # READ
    read_liberty -lib $lib
    read_slang rtl/veecal_logic.sv --top veecal_logic -G SEARCH=$search
    hierarchy -check -top veecal_logic

    # MAP
    synth -top veecal_logic -flatten
    dfflibmap -liberty $lib -dont_use *lpflow*
    abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
    opt_clean -purge
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean -purge
    insbuf -buf sky130_fd_sc_hd__buf_2 A X
    check -assert
    tee -o $out/[string map {veecal_logic cells} $name].txt stat -liberty $lib

    # WRITE
    write_json $out/$name.json
    write_verilog -noattr -noexpr $out/${name}_syn.v
}

build veecal_logic 1
build veecal_logic_no_search 0
