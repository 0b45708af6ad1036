* trnoise bench of cds_amp: white noise on vres alone, vres = vsig, outputs at the end of each phi2
* Rendered by tests/test_noise_transient.py with templates/bench/slot.j2.
{% import 'slot.j2' as sequence %}
* The truncation control of the step bench. ngspice breaks the time steps at
* each of the source's sample instants; the step limit is no longer than the
* interval between them.
.option reltol=1e-4 trtol=1
.option seed={{ seed }}
{{ sequence.supplies(s) }}
vres vres 0 dc {{ signal }} trnoise({{ amplitude }} {{ interval|ns }} 0 0)
vsig vsig 0 {{ signal }}
{{ sequence.slot(s, slots) }}
{{ sequence.dut(s) }}

.control
tran {{ s.print_step|ns }} {{ s.stop(slots)|ns }} 0 {{ max_step|ns }}
wrdata {{ name }}.txt v(outp) v(outn)
quit
.endc
.end
