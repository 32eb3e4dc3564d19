* every terminal of a transistor of the banks, the code inverters and the chains,
* as lists for the stress decks, and all of them as the record
.control
set pins = ( vdd en trim0 trim1 trim2 trim3 trim4 trim5 xfe.trimb0 xfe.trimb1 xfe.trimb2 xfe.trimb3 xfe.trimb4 xfe.trimb5 xfe.vcm )
set bank_i = ( xfe.xtrim_i.pa0 xfe.xtrim_i.pa1 xfe.xtrim_i.pa2 xfe.xtrim_i.pa3 xfe.xtrim_i.pa4 xfe.xtrim_i.pa5 xfe.xtrim_i.paf xfe.xtrim_i.pb0 xfe.xtrim_i.pb1 xfe.xtrim_i.pb2 xfe.xtrim_i.pb3 xfe.xtrim_i.pb4 xfe.xtrim_i.pb5 xfe.xtrim_i.pbf xfe.xtrim_i.line0 xfe.xtrim_i.line1 xfe.xtrim_i.line2 xfe.xtrim_i.line3 xfe.xtrim_i.line4 xfe.xtrim_i.line5 )
set bank_q = ( xfe.xtrim_q.pa0 xfe.xtrim_q.pa1 xfe.xtrim_q.pa2 xfe.xtrim_q.pa3 xfe.xtrim_q.pa4 xfe.xtrim_q.pa5 xfe.xtrim_q.paf xfe.xtrim_q.pb0 xfe.xtrim_q.pb1 xfe.xtrim_q.pb2 xfe.xtrim_q.pb3 xfe.xtrim_q.pb4 xfe.xtrim_q.pb5 xfe.xtrim_q.pbf xfe.xtrim_q.line0 xfe.xtrim_q.line1 xfe.xtrim_q.line2 xfe.xtrim_q.line3 xfe.xtrim_q.line4 xfe.xtrim_q.line5 )
set chain0 = ( xfe.xamp0.gate xfe.xamp0.xcore.pgate xfe.xamp0.xcore.amp xfe.xamp0.xcore.top xfe.xamp0.xcore.enb xfe.xamp0.xcore.rep xfe.xamp0.xcore.bgate xfe.xamp0.xcore.mid xfe.xamp0.xcore.foot2 xfe.xamp0.xcore.g2 xfe.xamp0.xcore.foot3 xfe.drive0 xfe.gate0 )
set chain90 = ( xfe.xamp90.gate xfe.xamp90.xcore.pgate xfe.xamp90.xcore.amp xfe.xamp90.xcore.top xfe.xamp90.xcore.enb xfe.xamp90.xcore.rep xfe.xamp90.xcore.bgate xfe.xamp90.xcore.mid xfe.xamp90.xcore.foot2 xfe.xamp90.xcore.g2 xfe.xamp90.xcore.foot3 xfe.drive90 xfe.gate90 )
set chain180 = ( xfe.xamp180.gate xfe.xamp180.xcore.pgate xfe.xamp180.xcore.amp xfe.xamp180.xcore.top xfe.xamp180.xcore.enb xfe.xamp180.xcore.rep xfe.xamp180.xcore.bgate xfe.xamp180.xcore.mid xfe.xamp180.xcore.foot2 xfe.xamp180.xcore.g2 xfe.xamp180.xcore.foot3 xfe.drive180 xfe.gate180 )
set chain270 = ( xfe.xamp270.gate xfe.xamp270.xcore.pgate xfe.xamp270.xcore.amp xfe.xamp270.xcore.top xfe.xamp270.xcore.enb xfe.xamp270.xcore.rep xfe.xamp270.xcore.bgate xfe.xamp270.xcore.mid xfe.xamp270.xcore.foot2 xfe.xamp270.xcore.g2 xfe.xamp270.xcore.foot3 xfe.drive270 xfe.gate270 )
set record = ( $pins $bank_i $bank_q $chain0 $chain90 $chain180 $chain270 )
.endc
