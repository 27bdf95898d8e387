package require tcltest
namespace import ::tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join $tests_dir .. lib]
package require bss

proc case_root {name} {
    return [file join $::tests_dir cases roots $name]
}

proc case_file {args} {
    return [file join $::tests_dir cases {*}$args]
}

# scratch files go under build/, never into the checkout
set scratch [file join [file dirname $tests_dir] build tests]
file mkdir $scratch
configure -tmpdir $scratch
