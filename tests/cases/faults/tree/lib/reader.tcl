# Reads a whole text file

proc reader {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
