#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# model_record.tcl  --  start-up record of the model for plots
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] model_params.tcl]

# usage: model_record.tcl [PARAMS [FOLDER]]
# The record goes to FOLDER/model_record.txt, a row every 0.5 us from EN.
set params [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0]
                                  : [file join $bench::root tests cases model_params.txt]}]]
set dir [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1]
                               : [file join $bench::root build model]}]]
file mkdir $dir
set figures [model::simulate $params $dir]
dict for {name value} $figures { puts "$name = $value" }
puts "record = [file join $dir model_record.txt]"
