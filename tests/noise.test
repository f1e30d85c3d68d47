# noise breakdown tests

source [file join $root scripts noise.tcl]

test noise-1 {device totals leave out their partial sources} -body {
    set dir [make_run [list noise.txt [join {
        "inoise_spectrum = 5e-08"
        "onoise_spectrum = 5e-06"
        "onoise_n.xdut.xfront.xa.xm1.nsg13_hv_pmos = 3e-06"
        "onoise_n.xdut.xfront.xa.xm1.nsg13_hv_pmos_flicker = 2e-06"
        "onoise_n.xdut.xfront.xnet.xrg1.nr1 = 4e-06"
        "onoise_n.xdut.xfront.xnet.xrg1.nr1_body thermal noise = 4e-06"
    } \n]]]
    noise::devices [noise::load [file join $dir noise.txt]]
} -result {n.xdut.xfront.xnet.xrg1.nr1 4e-06 n.xdut.xfront.xa.xm1.nsg13_hv_pmos 3e-06}

test noise-2 {groups are referred to the input} -body {
    set dir [make_run [list noise.par "idd 25e-6\n" noise.txt [join {
        "inoise_spectrum = 5e-08"
        "onoise_spectrum = 5e-06"
        "onoise_n.xdut.xfront.xa.xm1.nsg13_hv_pmos = 3e-06"
        "onoise_n.xdut.xfront.xnet.xrg1.nr1 = 4e-06"
    } \n]]]
    lindex [run_script noise.tcl $dir] 1
} -result "idd_ua = 25\ngain_net_nv = 40\ninput_pair_nv = 30\nen_nv = 50"

test noise-3 {totals that do not add up fail} -body {
    set dir [make_run [list noise.par "idd 25e-6\n" noise.txt [join {
        "inoise_spectrum = 5e-08"
        "onoise_spectrum = 5e-06"
        "onoise_n.xdut.xfront.xa.xm1.nsg13_hv_pmos = 3e-06"
    } \n]]]
    run_script noise.tcl $dir
} -match glob -result {1 *do not add up*}

test noise-4 {a garbled line fails} -body {
    set dir [make_run [list noise.txt "inoise_spectrum = 5e-08\nonoise_spectrum 5e-06\n"]]
    noise::load [file join $dir noise.txt]
} -returnCodes error -match glob -result {*garbled line*}

test noise-5 {a dead bias prints no figure} -body {
    set dir [make_run [list noise.par "idd 1e-9\n"]]
    lindex [run_script noise.tcl $dir] 1
} -match glob -result "idd_ua = 0.001\nnoise: supply current outside*"
