# ----------------------------------------------------------------------------
# model.test  the compiled model against its own equations
# ----------------------------------------------------------------------------
# OpenVAF once compiled a correct-looking model/holvane.va wrongly (a 24 %
# lower peak, doc/failures.md 39). This case runs the compiled model
# (build/model/holvane.osdi, made by `make model`) and a plain linear SPICE
# replica of its equations on the same 4 fC hit, with the same fitted card,
# and holds them within 1 % (the model's tanh and the buffer's bow, which the
# replica leaves out, make about 0.3 %).

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root tools modelfit.tcl]
useScratch model

proc ::runDeck {name} {
    set here [pwd]
    cd $::scratch
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$failed} {error "ngspice on $name.sp: $message"}
    lindex [::modelfit::need [::modelfit::figures \
        [::measure::readText [file join $::scratch $name.log]] $name.log] peak_mv $name] 0
}

proc ::prepareModelCase {} {
    set osdi [file join $::root build model holvane.osdi]
    if {![file exists $osdi]} {error "no $osdi: run make model first"}
    file copy -force $osdi [file join $::scratch holvane.osdi]
    file copy -force [file join $::root benches common.inc] [file join $::scratch common.inc]
    foreach name {model_params.inc model_replica.sp model_osdi.sp} {
        file copy -force [caseFile $name] [file join $::scratch $name]
    }
    set card [::measure::readText [caseFile model_params.inc]]
    set params "* the card of model_params.inc as .param lines\n"
    foreach line [split $card \n] {
        if {[regexp {^\+\s*(\w+)=(\S+)$} $line -> key value] && $key ne "range"} {
            append params ".param $key=$value\n"
        }
    }
    writeCase replica_params.inc $params
    writeCase .spiceinit "set ngbehavior=hsa\nset num_threads=1\n"
}

test model-1.1 {compiled model and its linear replica agree within 1 %} -setup {
    prepareModelCase
} -body {
    set model [runDeck model_osdi]
    set replica [runDeck model_replica]
    set error [::modelfit::errorPct $model $replica replica]
    if {$error > 1.0} {
        error "model $model mV against replica $replica mV: $error %"
    }
    expr {$error <= 1.0}
} -result 1

cleanupTests
