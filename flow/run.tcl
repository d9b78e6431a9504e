proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

if {![info exists env(FLOW_HOME)]} {
  fail "FLOW_HOME is not set"
}
set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set work $env(SIGNOFF_DIR)
} else {
  set work [file join $root build flow]
}

# FRESH WORK FOLDER
# make compares file dates only, so a changed config or SDC would otherwise reuse old stages.
file mkdir $work
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
cd $work

set make [list make -f [file join $env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# FLOW
if {[catch {exec {*}$make finish >& flow.log}]} {
  fail "ORFS stopped, see [file join $work flow.log] and the stage logs in [file join $work logs]"
}

# SLACK ON THE FINAL DATABASE
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow slack.tcl] >& slack.log}]} {
  fail "the timing session failed, see [file join $work slack.log]"
}
set text [read_text slack.log]
foreach corner {slow fast} {
  if {![regexp "\nworst_$corner (\\S+)" $text -> slack($corner)]
      || ![string is double -strict $slack($corner)] || abs($slack($corner)) > 1e6} {
    fail "no $corner slack in [file join $work slack.log]"
  }
}

# ROUTING VIOLATIONS
set metrics [file join $work logs ihp-sg13g2 sinc3 base 5_2_route.json]
if {[catch {read_text $metrics} text]
    || ![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> violations]} {
  fail "no violation count in $metrics"
}

puts "slack_slow_ns = [format %.3f $slack(slow)]"
puts "slack_fast_ns = [format %.3f $slack(fast)]"
puts "violations = $violations"
