proc build_prims {dir} {
    foreach {cell spec} $::sizes::prims {
        lassign $spec procedure params
        ara::emit $cell [ara::$procedure $params] $dir
        puts "built $cell"
    }
}
