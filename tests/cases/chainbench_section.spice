* Section with the sinks of the stand-in six section
* Four high tail sinks, two low tail sinks and one make-up sink a side,
* for the chain bench's text and parser tests. It is not simulated.
.subckt section_case inp inn outp outn vdd vss nbias ncas pbias gh gl
xtailhigh1 taphigh nbias gh gl vss tail_switch
xtailhigh2 taphigh nbias gh gl vss tail_switch
xtailhigh3 taphigh nbias gh gl vss tail_switch
xtailhigh4 taphigh nbias gh gl vss tail_switch
xtaillow1 taplow nbias gl gh vss tail_switch
xtaillow2 taplow nbias gl gh vss tail_switch
xmakeupp1 makeupp1 nbias gl gh vss tail_switch
xmakeupn1 makeupn1 nbias gl gh vss tail_switch
.ends section_case
