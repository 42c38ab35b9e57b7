// seq_sdf: annotates the gate-level sequencer in an Icarus bench with the routed layout's delays.
// Compiled as a second top module beside a bench, with -gspecify, -DSEQ_SDF="file" and
// -DSEQ_SCOPE=bench.instance (see the Makefile). A missing SDF stops the run: without it the
// netlist would run with zero delays, where clock buffers race the data.
`timescale 1ns/1ps

module seq_sdf;
    integer fd;
    initial begin
        fd = $fopen(`SEQ_SDF, "r");
        if (fd == 0)
            $fatal(1, "seq_sdf: no SDF file %s", `SEQ_SDF);
        $fclose(fd);
        $sdf_annotate(`SEQ_SDF, `SEQ_SCOPE);
    end
endmodule
