// =============================================================================
// porci_plusargs.sv   Required plusargs of the model and its benches
// =============================================================================

`timescale 1ns/1ps

// A missing plusarg stops the run, so that no model or bench runs on a value
// that its caller did not give.
package porci_plusargs;

    function automatic real real_plusarg(input string owner, input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "%s: plusarg +%s is missing", owner, name);
        return value;
    endfunction

    function automatic int int_plusarg(input string owner, input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "%s: plusarg +%s is missing", owner, name);
        return value;
    endfunction

    function automatic string text_plusarg(input string owner, input string name);
        string value;
        if (!$value$plusargs({name, "=%s"}, value))
            $fatal(1, "%s: plusarg +%s is missing", owner, name);
        return value;
    endfunction

endpackage
