* Bottom plates held at VCM through 100 ohm, as the drivers hold them between decisions
vbot bot 0 {vcm}
rbp9 bp9 bot 100
rbp8 bp8 bot 100
rbp7 bp7 bot 100
rbp6 bp6 bot 100
rbp5 bp5 bot 100
rbp4 bp4 bot 100
rbp3 bp3 bot 100
rbp2 bp2 bot 100
rbp1 bp1 bot 100
rbp0 bp0 bot 100
rbn9 bn9 bot 100
rbn8 bn8 bot 100
rbn7 bn7 bot 100
rbn6 bn6 bot 100
rbn5 bn5 bot 100
rbn4 bn4 bot 100
rbn3 bn3 bot 100
rbn2 bn2 bot 100
rbn1 bn1 bot 100
rbn0 bn0 bot 100
