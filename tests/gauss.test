package require tcltest

namespace eval ::apart::test::gauss {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root lib apart gauss.tcl]

    proc rounded {coefficients} {
        dict map {name value} $coefficients {format %.6g $value}
    }

    # the closed forms of eq. 11 to 15
    proc closed {sigma} {
        set s2 [expr {$sigma * $sigma}]
        set s4 [expr {$s2 * $s2}]
        dict create \
            a [expr {1.0 / (4.0 * $s2)}] \
            b [expr {32.0 * $s4 / (1.0 - 4.0 * $s2)}] \
            c [expr {1.0 / (2.0 * $s2 * (4.0 * $s2 - 1.0))}] \
            d [expr {(16.0 * $s4 + 1.0) / (2.0 * $s2 * (1.0 - 4.0 * $s2))}] \
            e [expr {(64.0 * $s4 * $s2 - 1.0) / (2.0 * $s2 * (4.0 * $s2 - 1.0)) + 1.0}]
    }

    proc agree {sigma names} {
        set solved [::apart::gauss::coefficients $sigma]
        set expected [closed $sigma]
        lmap name $names {
            set value [dict get $solved $name]
            set hand [dict get $expected $name]
            expr {abs($value - $hand) <= 1e-9 * abs($hand) ? "ok" : "$name $value against $hand"}
        }
    }

    test gauss-1.1 {eq. 3 at sigma = 1/sqrt(2)} -body {
        rounded [::apart::gauss::coefficients [expr {1.0 / sqrt(2.0)}]]
    } -result {a 0.5 b -8 c 1 d -3 e 8}

    test gauss-1.2 {the solution meets eq. 6 to 10 at sigma = 0.8} -body {
        set sigma 0.8
        set solved [::apart::gauss::coefficients $sigma]
        dict with solved {}
        set s2 [expr {$sigma * $sigma}]
        lmap residual [list [expr {$b + $c + $e - 1.0}] [expr {$d - $c - $a * $b}] \
                [expr {$c + $a * $a * $b + 1.0 / (2.0 * $s2)}] [expr {$c + $a ** 3 * $b}] \
                [expr {$c + $a ** 4 * $b - 1.0 / (8.0 * $s2 * $s2)}]] {
            expr {abs($residual) < 1e-9}
        }
    } -result {1 1 1 1 1}

    test gauss-1.3 {g(x) follows exp(-x^2) to fourth order near 0} -body {
        set coefficients [::apart::gauss::coefficients [expr {1.0 / sqrt(2.0)}]]
        set x 0.05
        set error [expr {[::apart::gauss::value $coefficients $x] - exp(-$x * $x)}]
        expr {abs($error) < 2.0 * $x ** 5}
    } -result 1

    test gauss-2.1 {a, b, c and e against eq. 11 to 13 and 15 at sigma = 1} -body {
        agree 1.0 {a b c e}
    } -result {ok ok ok ok}

    test gauss-2.2 {a, b, c and e against eq. 11 to 13 and 15 at sigma = 0.3} -body {
        agree 0.3 {a b c e}
    } -result {ok ok ok ok}

    # Eq. 14 gives -5 at sigma = 1/sqrt(2), where eq. 7 and eq. 3 give -3.
    # This case stays in as a listed miss.
    test gauss-2.3 {d against eq. 14 at sigma = 1/sqrt(2)} -body {
        agree [expr {1.0 / sqrt(2.0)}] d
    } -result ok

    test gauss-3.1 {4 sigma^2 = 1 has no solution} -body {
        ::apart::gauss::coefficients 0.5
    } -returnCodes error -result {sigma 0.5 gives 4 sigma^2 = 1, where eq. 8 to 10 have no solution}

    test gauss-3.2 {a sigma just off 1/2 is solved} -body {
        dict get [rounded [::apart::gauss::coefficients 0.5001]] a
    } -result 0.9996

    test gauss-3.3 {a sigma of zero fails} -body {
        ::apart::gauss::coefficients 0
    } -returnCodes error -result {sigma 0 is not positive}

    test gauss-3.4 {a garbled sigma fails} -body {
        ::apart::gauss::coefficients 0.7x
    } -returnCodes error -result {sigma 0.7x is not a number}

    test gauss-4.1 {the command prints a to e} -body {
        exec tclsh [file join $root bin apart] gauss 0.7071067811865476
    } -result "a 0.5\nb -8\nc 1\nd -3\ne 8"

    test gauss-4.2 {the command stops on an ill-posed sigma} -body {
        list [catch {exec tclsh [file join $root bin apart] gauss 0.5} message] $message
    } -result {1 {apart: sigma 0.5 gives 4 sigma^2 = 1, where eq. 8 to 10 have no solution}}

    cleanupTests
}
namespace delete ::apart::test::gauss
