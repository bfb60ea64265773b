osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
