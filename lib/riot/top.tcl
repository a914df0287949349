# Top bench simulator settings
namespace eval riot::top {
    # Method, largest step, reltol, trtol and further options of each setting
    #
    # The reference is the finest setting that the study compares against.
    # A setting is admitted only when its flip-flop edges agree with the
    # reference's at every corner the study runs.
    variable settings {
        reference {method gear step 1e-9 reltol 1e-4 trtol 1 extra {}}
        reference_fine {method gear step 0.2e-9 reltol 1e-4 trtol 1 extra {}}
        gear2 {method gear step 2e-9 reltol 1e-4 trtol 1 extra {}}
        trap1_klu {method trap step 1e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap2_klu {method trap step 2e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap5_klu {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap10_klu {method trap step 10e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap20_klu {method trap step 20e-9 reltol 1e-4 trtol 1 extra {klu}}
        trap5_klu_trtol3 {method trap step 5e-9 reltol 1e-4 trtol 3 extra {klu}}
        trap10_klu_trtol3 {method trap step 10e-9 reltol 1e-4 trtol 3 extra {klu}}
        trap5_klu_trtol7 {method trap step 5e-9 reltol 1e-4 trtol 7 extra {klu}}
        gear5_klu {method gear step 5e-9 reltol 1e-4 trtol 1 extra {klu}}
        gear10_klu {method gear step 10e-9 reltol 1e-4 trtol 1 extra {klu}}
        gear10_klu_trtol7 {method gear step 10e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap10_klu_trtol7 {method trap step 10e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap20_klu_trtol7 {method trap step 20e-9 reltol 1e-4 trtol 7 extra {klu}}
        trap5_klu_reltol3 {method trap step 5e-9 reltol 1e-3 trtol 1 extra {klu}}
        gear20_reltol3 {method gear step 20e-9 reltol 1e-3 trtol 1 extra {}}
        trap5_klu_chgtol {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-15}}
        trap5_klu_chgtol13 {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-13}}
        trap5_klu_chgtol12 {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu chgtol=1e-12}}
        trap5_klu_trtol2 {method trap step 5e-9 reltol 1e-4 trtol 2 extra {klu}}
        trap5_klu_bypass {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu bypass=1}}
        trap5_klu_reltol3e4_bypass {method trap step 5e-9 reltol 3e-4 trtol 1 extra {klu bypass=1}}
        trap5_klu_reltol3e4 {method trap step 5e-9 reltol 3e-4 trtol 1 extra {klu}}
        trap5_klu_abstol {method trap step 5e-9 reltol 1e-4 trtol 1 extra {klu abstol=1e-10 vntol=1e-5}}
    }
}

proc riot::top::setting {name} {
    variable settings
    if {![dict exists $settings $name]} {
        return -code error -errorcode {RIOT TOP} "unknown simulator setting \"$name\"; the settings are [join [dict keys $settings] {, }]"
    }
    return [dict get $settings $name]
}

# Write the option line and the transient line of a setting
proc riot::top::option_line {name} {
    set chosen [setting $name]
    set options "method=[dict get $chosen method] reltol=[dict get $chosen reltol] trtol=[dict get $chosen trtol]"
    foreach extra [dict get $chosen extra] {
        append options " $extra"
    }
    return ".option $options"
}

proc riot::top::tran_line {name stop} {
    set step [dict get [setting $name] step]
    return "tran $step $stop 0 $step"
}
