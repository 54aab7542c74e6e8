# Runs one layout script under catch, since Magic exits 0 after an error in
# its start-up script: make passes the script in LAYOUT_SCRIPT.
if {[catch {source $env(LAYOUT_SCRIPT)} message]} {
    puts stderr "$env(LAYOUT_SCRIPT): $message"
    exit 1
}
exit 0
