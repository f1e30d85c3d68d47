# datasheet record tests

source [file join $root scripts records.tcl]

# Write a run tree: path inside the tree -> text
proc records_tree {files} {
    set dir [tcltest::makeDirectory records[incr ::records_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set records_count 0

# Single pole at 1 kHz with a gain of 100, as wrdata writes it
proc records_pole {frequencies} {
    set rows {}
    foreach f $frequencies {
        set x [expr {$f / 1e3}]
        set denominator [expr {1.0 + $x * $x}]
        lappend rows [list $f [expr {100.0 / $denominator}] [expr {-100.0 * $x / $denominator}]]
    }
    table "frequency adm adm" $rows
}

# One CMRR sample: adm 100 everywhere, acm given at 10 Hz, 50 Hz and 100 Hz
proc records_cmrr {acm10 acm50 acm100} {
    list \
        cmrr_sweep.par "idd 25e-6\n" \
        cmrr_sweep.dat [table "frequency adm adm acm acm" [list [list 10 100 0 $acm10 0] [list 100 100 0 $acm100 0]]] \
        cmrr_50hz.dat [table "frequency adm adm acm acm" [list [list 50 100 0 $acm50 0]]]
}

# Read back a written data file as its lines
proc records_lines {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    split $text \n
}

test records-1 {a pole at 1 kHz reads 3 dB down and -45 degrees there} -body {
    set rows [records::bode {10 1000} {{100.0 0.0} {50.0 -50.0}}]
    lmap row $rows {lmap field $row {format %.4g $field}}
} -result {{10 40 0} {1000 36.99 -45}}

test records-2 {phase unwraps below -180 degrees} -body {
    records::unwrap {-170.0 -179.0 179.0 170.0}
} -result {-170.0 -179.0 -181.0 -190.0}

test records-3 {phase unwraps above 180 degrees} -body {
    records::unwrap {170.0 179.0 -179.0}
} -result {170.0 179.0 181.0}

test records-4 {band of 10, 20, 30: high bound is the worse} -body {
    lmap value [records::band {10 20 30}] {format %.4g $value}
} -result {20 10 -10 50 50}

test records-5 {band of -10, -20, -30: low bound is the worse} -body {
    lmap value [records::band {-30 -20 -10}] {format %.4g $value}
} -result {-20 10 -50 10 -50}

test records-6 {band needs two samples} -body {
    records::band {5}
} -returnCodes error -match glob -result {*two samples or more*}

test records-7 {pick finds a frequency written with rounding} -body {
    records::pick {{9.99999 1} {50.00001 2} {100 3}} 50
} -result {50.00001 2}

test records-8 {pick fails on a missing frequency} -body {
    records::pick {{10 1} {100 3}} 50
} -returnCodes error -result {records: no point at 50 Hz}

test records-9 {signed CMRR with the 50 Hz run merged in order} -body {
    set dir [records_tree [records_cmrr 0.01 -0.02 0.005]]
    lmap point [records::cmrr_points $dir] {lmap field $point {format %.6g $field}}
} -result {{10 100} {50 -200} {100 50}}

test records-10 {band over samples at each frequency} -body {
    set dirs {}
    foreach acm {0.001 0.002 0.003} {
        lappend dirs [records_tree [records_cmrr $acm [expr {-$acm}] 0.0]]
    }
    lmap row [records::cmrr_band $dirs] {lmap field $row {format %.4g $field}}
} -result {{10 20 10 -10 50 50} {50 -20 10 -50 10 -50} {100 0 0 0 0 0}}

test records-11 {samples on different frequencies fail} -body {
    set first [records_tree [records_cmrr 0.001 0.001 0.001]]
    set second [records_tree [list \
        cmrr_sweep.dat [table "frequency adm adm acm acm" {{10 100 0 0.001 0} {200 100 0 0.001 0}}] \
        cmrr_50hz.dat [table "frequency adm adm acm acm" {{50 100 0 0.001 0}}]]]
    records::cmrr_band [list $first $second]
} -returnCodes error -match glob -result {*has 200 Hz where the other samples have 100 Hz}

test records-12 {a CMRR record without the common-mode gain fails} -body {
    set dir [records_tree [list \
        cmrr_sweep.dat [table "frequency adm adm" {{10 100 0}}] \
        cmrr_50hz.dat [table "frequency adm adm acm acm" {{50 100 0 0.001 0}}]]]
    records::cmrr_points $dir
} -returnCodes error -match glob -result {*no vector 'acm'*}

test records-13 {a dead bias fails} -body {
    set dir [records_tree [list bode.par "idd 1e-9\n"]]
    records::bias $dir bode tt
} -returnCodes error -match glob -result {*0.001 uA*outside the tt window, so the bias is dead}

test records-14 {a current above the window fails as well} -body {
    set dir [records_tree [list bode.par "idd 40e-6\n"]]
    records::bias $dir bode ss_cold
} -returnCodes error -match glob -result {*40 uA*outside the ss_cold window*}

test records-15 {a parameter file without idd fails} -body {
    set dir [records_tree [list bode.par "step 1e-6\n"]]
    records::bias $dir bode tt
} -returnCodes error -match glob -result {*has no idd}

test records-16 {a garbled parameter file fails} -body {
    set dir [records_tree [list bode.par "idd twenty\n"]]
    records::bias $dir bode tt
} -returnCodes error -match glob -result {*garbled line*}

test records-17 {sample count per common mode is checked} -setup {
    set saved [list $records::samples $records::mains_vcm]
    set records::samples 2
    set records::mains_vcm {0.7 1.3}
} -body {
    set files {}
    foreach point {tt_vcm_0.7_sample_1 tt_vcm_0.7_sample_2 tt_vcm_1.3_sample_1} {
        foreach {name text} [records_cmrr 0.001 0.001 0.001] {
            lappend files $point/$name $text
        }
    }
    records::cmrr_runs [records_tree $files]
} -cleanup {
    lassign $saved records::samples records::mains_vcm
} -returnCodes error -match glob -result {*vcm 1.3 V has 1 samples*expected 2}

test records-18 {data files carry a header line of column names} -body {
    set dir [records_tree {}]
    records::write [file join $dir curve.dat] {frequency_hz en_nv} {{1 1500.123456} {1000 67}}
    records_lines [file join $dir curve.dat]
} -output "*wrote*curve.dat (2 rows)\n" -match glob -result {{frequency_hz en_nv} {1 1500.12} {1000 67}}

test records-19 {a row that does not fit the columns fails} -body {
    set dir [records_tree {}]
    records::write [file join $dir curve.dat] {frequency_hz en_nv} {{1 2 3}}
} -returnCodes error -match glob -result {*does not fit the columns*}

# Corner runs of the noise record, density in V/rtHz at 1 Hz to 100 kHz
proc records_noise {densities} {
    set files {}
    foreach corner {tt ss_cold ff_hot} density $densities {
        set rows {}
        foreach f {1 10 100 1000 10000 100000} {
            lappend rows [list $f $density [expr {100.0 * $density}]]
        }
        set dir corners/spec/noise_spectrum/$corner
        lappend files $dir/noise_spectrum.par "idd [dict get {tt 25e-6 ss_cold 18e-6 ff_hot 35e-6} $corner]\n" \
            $dir/noise_spectrum.dat [table "frequency inoise_spectrum onoise_spectrum" $rows]
    }
    return $files
}

test records-20 {noise table in nV/rtHz at each corner} -body {
    set runs [records_tree [records_noise {67e-9 60e-9 76.5e-9}]]
    set row [lindex [records::collect_noise $runs $runs] 3]
    list [lmap field $row {format %.6g $field}] [lindex [records_lines [file join $runs noise_tt.dat]] 4]
} -match glob -output "*noise_table.dat*" -result {{1000 67 60 76.5} {1000 67}}

test records-21 {a missing corner run fails} -body {
    set files [records_noise {67e-9 60e-9 76.5e-9}]
    set runs [records_tree [lrange $files 0 7]]
    records::collect_noise $runs $runs
} -match glob -output * -returnCodes error -result {*cannot read*ff_hot*noise_spectrum.par}

test records-22 {the gain record gives the pole as the bandwidth} -body {
    set files {}
    foreach corner {tt ss_cold ff_hot} idd {25e-6 18e-6 35e-6} {
        set dir corners/spec/bode/$corner
        lappend files $dir/bode.par "idd $idd\n" $dir/bode.dat [records_pole {1 10 100 500 1000 2000 10000}]
    }
    set runs [records_tree $files]
    lmap row [records::collect_bode $runs $runs] {
        lassign $row corner gain bandwidth
        list $corner [format %.4g $gain] [format %.4g $bandwidth]
    }
} -match glob -output * -result {{tt 100 1} {ss_cold 100 1} {ff_hot 100 1}}

test records-23 {the script fails on a missing run folder} -body {
    set data [tcltest::makeDirectory records_data]
    run_script records.tcl [file join [tcltest::temporaryDirectory] nothing_here] $data
} -match glob -result {1 *cannot read*nothing_here*bode.par*}

test records-24 {the script wants two folders} -body {
    lassign [run_script records.tcl build/records] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {usage: tclsh scripts/records.tcl RUN_FOLDER DATA_FOLDER}}

test records-25 {CMRR tables at both common modes from the sample folders} -setup {
    set saved [list $records::samples $records::mains_vcm $records::table_frequencies]
    set records::samples 2
    set records::mains_vcm {0.7 1.3}
    set records::table_frequencies {10 50}
} -body {
    set files {}
    foreach {point acm} {tt_vcm_0.7_sample_1 0.001 tt_vcm_0.7_sample_2 0.003 tt_vcm_1.3_sample_1 -0.002 tt_vcm_1.3_sample_2 -0.004} {
        foreach {name text} [records_cmrr $acm [expr {2 * $acm}] 0.0] {
            lappend files cmrr_sweep/spec/cmrr_sweep/$point/$name $text
        }
    }
    set runs [records_tree $files]
    records::collect_cmrr $runs $runs
    list [records_lines [file join $runs cmrr_sweep_table.dat]] [records_lines [file join $runs cmrr_50hz_vcm.dat]]
} -cleanup {
    lassign $saved records::samples records::mains_vcm records::table_frequencies
} -match glob -output * -result [list \
    {{vcm_v frequency_hz mean_uvv sigma_uvv low_uvv high_uvv worst_uvv} {0.7 10 20 14.1421 -22.4264 62.4264 62.4264} {0.7 50 40 28.2843 -44.8528 124.853 124.853} {1.3 10 -30 14.1421 -72.4264 12.4264 -72.4264} {1.3 50 -60 28.2843 -144.853 24.8528 -144.853}} \
    {{vcm_v mean_uvv sigma_uvv low_uvv high_uvv worst_uvv} {0.7 40 28.2843 -44.8528 124.853 124.853} {1.3 -60 28.2843 -144.853 24.8528 -144.853}}]

# Start-up record with the current in its window from t_idd and out settled from t_out
proc records_startup {idd t_idd t_out} {
    set rows {}
    for {set index 0} {$index <= 300} {incr index} {
        set t [expr {$index * 1e-6}]
        lappend rows [list $t [expr {min(3.3, 3.3 * $t / 10e-6)}] \
            [expr {$t < $t_idd ? 1e-9 : $idd}] [expr {$t < $t_out ? 0.2 : 1.5}]]
    }
    table "time supply idd out" $rows
}

test records-26 {start-up time, settled out and current at each corner} -body {
    set files {}
    foreach corner {tt ss_cold ff_hot} idd {25e-6 18e-6 35e-6} t_out {40.5e-6 20.5e-6 30.5e-6} {
        set dir corners/spec/startup_ramp/$corner
        lappend files $dir/startup_ramp.par "idd $idd\n" $dir/startup_ramp.dat [records_startup $idd 15.5e-6 $t_out]
    }
    set runs [records_tree $files]
    set summary [records::collect_startup $runs $runs]
    list [lmap row $summary {lmap field $row {records::field $field %.4g}}] \
        [lindex [records_lines [file join $runs startup_tt.dat]] 11]
} -match glob -output * -result {{{tt 41 1.5 25} {ss_cold 21 1.5 18} {ff_hot 31 1.5 35}} {10 3.3 0.2 0.001}}

test records-27 {a start-up record that never settles fails} -body {
    set dir corners/spec/startup_ramp/tt
    set runs [records_tree [list $dir/startup_ramp.par "idd 25e-6\n" $dir/startup_ramp.dat [records_startup 25e-6 15.5e-6 290e-6]]]
    records::collect_startup $runs $runs
} -match glob -output * -returnCodes error -result {*still moves*}

source [file join $root scripts plots plots.tcl]

test plots-1 {a curve file with its columns passes} -body {
    set dir [records_tree [list noise_tt.dat [table "frequency_hz en_nv" {{1 1543} {1000 67.0} {1e5 6.9e+01}}]]]
    plots::check [file join $dir noise_tt.dat] {frequency_hz en_nv}
} -result {}

test plots-2 {a missing column fails} -body {
    set dir [records_tree [list bode_tt.dat [table "frequency_hz gain_db" {{1 40} {10 40}}]]]
    plots::check [file join $dir bode_tt.dat] {frequency_hz gain_db phase_deg}
} -returnCodes error -match glob -result {*has no column phase_deg*}

test plots-3 {a nan in a curve fails} -body {
    set dir [records_tree [list noise_tt.dat [table "frequency_hz en_nv" {{1 1543} {10 nan}}]]]
    plots::check [file join $dir noise_tt.dat] {frequency_hz en_nv}
} -returnCodes error -match glob -result {*line 3 field 'nan' is not a number}

test plots-4 {a short row fails} -body {
    set dir [records_tree [list noise_tt.dat [table "frequency_hz en_nv" {{1 1543} {10}}]]]
    plots::check [file join $dir noise_tt.dat] {frequency_hz en_nv}
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2}

test plots-5 {a header without rows fails} -body {
    set dir [records_tree [list noise_tt.dat "frequency_hz en_nv\n1 1543\n"]]
    plots::check [file join $dir noise_tt.dat] {frequency_hz en_nv}
} -returnCodes error -match glob -result {*fewer than two rows}

test plots-6 {a missing curve file fails} -body {
    plots::check [file join [tcltest::temporaryDirectory] nothing_here.dat] {frequency_hz}
} -returnCodes error -match glob -result {plots: cannot read*nothing_here.dat}

test plots-7 {bands are numbered among the curves and bare names sit in the data folder} -body {
    set rows {{0.7 2.4 12.2 -34.1 38.9} {1.3 -0.9 11.3 -34.9 33.1}}
    set dir [records_tree [list \
        cmrr_50hz_vcm.dat [table "vcm_v mean_uvv sigma_uvv low_uvv high_uvv" $rows] \
        other/model_vcm.dat [table "vcm_v mean_uvv" {{0.7 2.0} {1.3 -1.0}}]]]
    set spec [dict create columns {vcm_v mean_uvv} band {low_uvv high_uvv} curves [list \
        [list [file join $dir other model_vcm.dat] model] {cmrr_50hz_vcm.dat {tt, 30 samples} band}]]
    string map [list $dir DIR] [plots::variables $dir $spec out.png]
} -result {curves = "DIR/other/model_vcm.dat DIR/cmrr_50hz_vcm.dat"; titles = "'model' 'tt, 30 samples'"; bands = "2"; output = "out.png"}

test plots-8 {a band without its bounds fails} -body {
    set dir [records_tree [list cmrr_50hz_vcm.dat [table "vcm_v mean_uvv" {{0.7 2.4} {1.3 -0.9}}]]]
    set spec [dict create columns {vcm_v mean_uvv} band {low_uvv high_uvv} curves {{cmrr_50hz_vcm.dat tt band}}]
    plots::variables $dir $spec out.png
} -returnCodes error -match glob -result {*has no column low_uvv*}

test plots-9 {every plot names its script and at least one curve} -body {
    set missing {}
    dict for {name spec} $plots::plots {
        if {![file readable [file join $root scripts plots $name.gp]] || [llength [dict get $spec curves]] == 0} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test plots-10 {an unknown plot fails} -body {
    plots::draw nyquist [tcltest::temporaryDirectory] [tcltest::temporaryDirectory]
} -returnCodes error -match glob -result {plots: no plot named 'nyquist'*}
