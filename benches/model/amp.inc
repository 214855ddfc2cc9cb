* PORTS
vport_in port_in 0 dc 0 ac 1
rport_in port_in rfin 50
rport_out rfout 0 50

xdut rfin rfout vcc vddd 0 iref range molvga
