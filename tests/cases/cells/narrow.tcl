# w one grid step under the kit minimum
parts {
    fet_array {device nfet_01v8 w 0.415}
}
